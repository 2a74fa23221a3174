// ----------------------------------------------------------------------------
// chart.rs         SVG line charts
// ----------------------------------------------------------------------------

use std::fmt::Write;

#[derive(Clone, Debug)]
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

#[derive(Clone, Debug)]
pub struct Axis {
    pub label: String,
    pub log: bool,
}

#[derive(Clone, Debug)]
pub struct Chart {
    pub title: String,
    pub x: Axis,
    pub y: Axis,
    pub series: Vec<Series>,
}

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

const WIDTH:       f64 = 640.0;
const HEIGHT:      f64 = 420.0;
const MARGIN:      f64 = 14.0;
const PLOT_LEFT:   f64 = 76.0;
const PLOT_TOP:    f64 = 44.0;
const PLOT_BOTTOM: f64 = 348.0;
const LEGEND_ROW:  f64 = 18.0;
const LEGEND_MIN:  f64 = 100.0;
const LEGEND_MAX:  f64 = 240.0;
const MAJOR_TICK:  f64 = 6.0;
const MINOR_TICK:  f64 = 3.0;

// The legend is sized from an estimated advance of 11 px sans-serif text,
// because the text cannot be measured before it is rendered.
const CHAR_WIDTH:  f64 = 6.4;

const PALETTE: [&str; 12] = [
    "#1f77b4",
    "#d62728",
    "#2ca02c",
    "#ff7f0e",
    "#9467bd",
    "#8c564b",
    "#e377c2",
    "#17becf",
    "#7f7f7f",
    "#bcbd22",
    "#000000",
    "#aec7e8",
];

// Linear axes aim for about six steps between the padded ends.
const LINEAR_STEPS: f64 = 6.0;

// Log axes label at most this many decades and thin out the rest.
const LOG_LABELS: i32 = 8;

// ----------------------------------------------------------------------------
// Scales
// ----------------------------------------------------------------------------

struct Tick {
    value: f64,
    label: Option<String>,
}

// Ends are held in axis units, which are log10 of the data on a log axis.
struct Scale {
    log: bool,
    low: f64,
    high: f64,
    ticks: Vec<Tick>,

    // pixel ends
    start: f64,
    end: f64,
}

impl Scale {
    fn linear(min: f64, max: f64) -> Option<Scale> {
        let (mut min, mut max) = (min, max);
        if max <= min {
            let pad = if min == 0.0 { 1.0 } else { min.abs() * 0.1 };
            min -= pad;
            max += pad;
        }

        // step of 1, 2 or 5 times a power of ten
        let raw = (max - min) / LINEAR_STEPS;
        if !raw.is_finite() || raw <= 0.0 {
            return None;
        }
        let mut exponent = raw.log10().floor() as i32;
        let fraction = raw / 10f64.powi(exponent);
        let mantissa: i64 = if fraction <= 1.0 + 1e-9 {
            1
        } else if fraction <= 2.0 + 1e-9 {
            2
        } else if fraction <= 5.0 + 1e-9 {
            5
        } else {
            exponent += 1;
            1
        };
        let step = mantissa as f64 * 10f64.powi(exponent);

        // whole steps around the data
        let first = (min / step + 1e-9).floor() as i64;
        let last = (max / step - 1e-9).ceil() as i64;
        let at = |index: i64| {
            let units = (index * mantissa) as f64;
            if exponent < 0 { units / 10f64.powi(-exponent) } else { units * 10f64.powi(exponent) }
        };
        let (low, high) = (at(first), at(last));
        let largest = low.abs().max(high.abs());

        let ticks = (first..=last)
            .map(|index| {
                let value = at(index);
                Tick { value, label: Some(linear_label(value, exponent, largest)) }
            })
            .collect();
        Some(Scale { log: false, low, high, ticks, start: 0.0, end: 1.0 })
    }

    fn log(min: f64, max: f64) -> Scale {
        let low = (min.log10() + 1e-9).floor() as i32;
        let mut high = (max.log10() - 1e-9).ceil() as i32;
        if high <= low {
            high = low + 1;
        }
        let stride = (high - low + LOG_LABELS - 1) / LOG_LABELS;

        let mut ticks = Vec::new();
        for decade in low..=high {
            let label = (decade.rem_euclid(stride) == 0).then(|| log_label(decade));
            ticks.push(Tick { value: 10f64.powi(decade), label });
            if decade < high {
                for minor in [2.0, 5.0] {
                    ticks.push(Tick { value: minor * 10f64.powi(decade), label: None });
                }
            }
        }
        Scale { log: true, low: low as f64, high: high as f64, ticks, start: 0.0, end: 1.0 }
    }

    fn spanning(self, start: f64, end: f64) -> Scale {
        Scale { start, end, ..self }
    }

    fn pixel(&self, value: f64) -> f64 {
        let units = if self.log { value.log10() } else { value };
        self.start + (units - self.low) / (self.high - self.low) * (self.end - self.start)
    }
}

// Steps below 1e-4 or from 1e6 up switch to exponent form, with enough
// mantissa digits that neighbouring ticks stay distinct.
fn linear_label(value: f64, exponent: i32, largest: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    if (-4..6).contains(&exponent) {
        return format!("{:.*}", (-exponent).max(0) as usize, value);
    }
    let top = largest.log10().floor() as i32;
    format!("{:.*e}", (top - exponent).max(0) as usize, value)
}

fn log_label(decade: i32) -> String {
    match decade {
        0..=3 => format!("{}", 10i64.pow(decade as u32)),
        -3..=-1 => format!("{:.*}", (-decade) as usize, 10f64.powi(decade)),
        _ => format!("1e{decade}"),
    }
}

// ----------------------------------------------------------------------------
// Data
// ----------------------------------------------------------------------------

fn usable(axis: &Axis, value: f64) -> bool {
    value.is_finite() && (!axis.log || value > 0.0)
}

// Runs of usable points, split wherever a point is dropped
fn runs(chart: &Chart, series: &Series) -> Vec<Vec<(f64, f64)>> {
    let mut runs = vec![Vec::new()];
    for &(x, y) in &series.points {
        if usable(&chart.x, x) && usable(&chart.y, y) {
            runs.last_mut().unwrap().push((x, y));
        } else if !runs.last().unwrap().is_empty() {
            runs.push(Vec::new());
        }
    }
    runs.retain(|run| !run.is_empty());
    runs
}

fn escape(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for c in text.chars() {
        match c {
            '&' => out.push_str("&amp;"),
            '<' => out.push_str("&lt;"),
            '>' => out.push_str("&gt;"),
            _ => out.push(c),
        }
    }
    out
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

pub fn svg(chart: &Chart, note: &str) -> Result<String, String> {
    if chart.series.is_empty() {
        return Err(format!("chart \"{}\" has nothing to draw: no series", chart.title));
    }

    // A series needs two usable points to be drawn at all.
    let traces: Vec<Vec<Vec<(f64, f64)>>> = chart.series.iter().map(|series| runs(chart, series)).collect();
    let drawn: Vec<bool> = traces.iter().map(|trace| trace.iter().map(Vec::len).sum::<usize>() >= 2).collect();

    // data extent
    let mut extent: Option<(f64, f64, f64, f64)> = None;
    for (trace, _) in traces.iter().zip(&drawn).filter(|(_, drawn)| **drawn) {
        for &(x, y) in trace.iter().flatten() {
            extent = Some(match extent {
                None => (x, x, y, y),
                Some((x0, x1, y0, y1)) => (x0.min(x), x1.max(x), y0.min(y), y1.max(y)),
            });
        }
    }
    let Some((x_min, x_max, y_min, y_max)) = extent else {
        return Err(format!("chart \"{}\" has nothing to draw: no series has two usable points", chart.title));
    };

    let scale = |axis: &Axis, min: f64, max: f64| {
        if axis.log { Some(Scale::log(min, max)) } else { Scale::linear(min, max) }
    };
    let (Some(x_scale), Some(y_scale)) = (scale(&chart.x, x_min, x_max), scale(&chart.y, y_min, y_max)) else {
        return Err(format!("chart \"{}\" has nothing to draw: data range too wide", chart.title));
    };

    // legend width sets the plot width
    let longest = chart
        .series
        .iter()
        .zip(&drawn)
        .map(|(series, drawn)| legend_entry(series, *drawn).chars().count())
        .max()
        .unwrap_or(0);
    let legend_width = (42.0 + CHAR_WIDTH * longest as f64).clamp(LEGEND_MIN, LEGEND_MAX);
    let plot_right = WIDTH - 2.0 * MARGIN - legend_width;
    let x_scale = x_scale.spanning(PLOT_LEFT, plot_right);
    let y_scale = y_scale.spanning(PLOT_BOTTOM, PLOT_TOP);

    let mut out = String::new();
    header(&mut out, chart, &x_scale);
    grid(&mut out, &x_scale, &y_scale);
    axes(&mut out, chart, &x_scale, &y_scale);
    lines(&mut out, &traces, &drawn, &x_scale, &y_scale);
    legend(&mut out, chart, &drawn, plot_right + MARGIN, legend_width);

    if !note.is_empty() {
        let _ = writeln!(
            out,
            r##"<text x="8.00" y="{:.2}" font-size="10" fill="#666666">{}</text>"##,
            HEIGHT - 8.0,
            escape(note)
        );
    }
    out.push_str("</svg>\n");
    Ok(out)
}

fn header(out: &mut String, chart: &Chart, x_scale: &Scale) {
    let _ = writeln!(
        out,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH:.0}" height="{HEIGHT:.0}" viewBox="0 0 {WIDTH:.0} {HEIGHT:.0}" font-family="sans-serif">"#
    );
    let _ = writeln!(out, r#"<rect x="0" y="0" width="{WIDTH:.0}" height="{HEIGHT:.0}" fill="white"/>"#);
    let _ = writeln!(
        out,
        r#"<text x="{:.2}" y="26.00" text-anchor="middle" font-size="16" font-weight="bold">{}</text>"#,
        (x_scale.start + x_scale.end) / 2.0,
        escape(&chart.title)
    );
}

fn grid(out: &mut String, x_scale: &Scale, y_scale: &Scale) {
    let (left, right, bottom, top) = (x_scale.start, x_scale.end, y_scale.start, y_scale.end);
    out.push_str("<g stroke-width=\"1\">\n");
    for tick in &x_scale.ticks {
        let x = x_scale.pixel(tick.value);
        let _ = writeln!(
            out,
            r#"<line x1="{x:.2}" y1="{top:.2}" x2="{x:.2}" y2="{bottom:.2}" stroke="{}"/>"#,
            grid_colour(tick)
        );
    }
    for tick in &y_scale.ticks {
        let y = y_scale.pixel(tick.value);
        let _ = writeln!(
            out,
            r#"<line x1="{left:.2}" y1="{y:.2}" x2="{right:.2}" y2="{y:.2}" stroke="{}"/>"#,
            grid_colour(tick)
        );
    }
    out.push_str("</g>\n");
}

fn grid_colour(tick: &Tick) -> &'static str {
    if tick.label.is_some() { "#dddddd" } else { "#f0f0f0" }
}

fn axes(out: &mut String, chart: &Chart, x_scale: &Scale, y_scale: &Scale) {
    let (left, right, bottom, top) = (x_scale.start, x_scale.end, y_scale.start, y_scale.end);
    let _ = writeln!(
        out,
        r##"<rect x="{left:.2}" y="{top:.2}" width="{:.2}" height="{:.2}" fill="none" stroke="#333333"/>"##,
        right - left,
        bottom - top
    );

    // x ticks
    out.push_str("<g stroke=\"#333333\" font-size=\"11\">\n");
    for tick in &x_scale.ticks {
        let x = x_scale.pixel(tick.value);
        let length = if tick.label.is_some() { MAJOR_TICK } else { MINOR_TICK };
        let _ = writeln!(out, r#"<line x1="{x:.2}" y1="{bottom:.2}" x2="{x:.2}" y2="{:.2}"/>"#, bottom + length);
        if let Some(label) = &tick.label {
            let _ = writeln!(
                out,
                r#"<text x="{x:.2}" y="{:.2}" text-anchor="middle" stroke="none">{}</text>"#,
                bottom + 19.0,
                escape(label)
            );
        }
    }

    // y ticks
    for tick in &y_scale.ticks {
        let y = y_scale.pixel(tick.value);
        let length = if tick.label.is_some() { MAJOR_TICK } else { MINOR_TICK };
        let _ = writeln!(out, r#"<line x1="{:.2}" y1="{y:.2}" x2="{left:.2}" y2="{y:.2}"/>"#, left - length);
        if let Some(label) = &tick.label {
            let _ = writeln!(
                out,
                r#"<text x="{:.2}" y="{:.2}" text-anchor="end" stroke="none">{}</text>"#,
                left - 9.0,
                y + 4.0,
                escape(label)
            );
        }
    }
    out.push_str("</g>\n");

    // axis titles
    let _ = writeln!(
        out,
        r#"<text x="{:.2}" y="{:.2}" text-anchor="middle" font-size="13">{}</text>"#,
        (left + right) / 2.0,
        bottom + 40.0,
        escape(&chart.x.label)
    );
    let middle = (top + bottom) / 2.0;
    let _ = writeln!(
        out,
        r#"<text x="18.00" y="{middle:.2}" text-anchor="middle" font-size="13" transform="rotate(-90 18.00 {middle:.2})">{}</text>"#,
        escape(&chart.y.label)
    );
}

// A run of one point has no segment, so it is shown as a dot to avoid
// losing it silently.
fn lines(out: &mut String, traces: &[Vec<Vec<(f64, f64)>>], drawn: &[bool], x_scale: &Scale, y_scale: &Scale) {
    for (index, trace) in traces.iter().enumerate() {
        if !drawn[index] {
            continue;
        }
        let colour = PALETTE[index % PALETTE.len()];
        for run in trace {
            if let [(x, y)] = run.as_slice() {
                let _ = writeln!(
                    out,
                    r#"<circle cx="{:.2}" cy="{:.2}" r="2.00" fill="{colour}"/>"#,
                    x_scale.pixel(*x),
                    y_scale.pixel(*y)
                );
                continue;
            }
            let points: Vec<String> =
                run.iter().map(|&(x, y)| format!("{:.2},{:.2}", x_scale.pixel(x), y_scale.pixel(y))).collect();
            let _ = writeln!(
                out,
                r#"<polyline fill="none" stroke="{colour}" stroke-width="1.50" stroke-linejoin="round" points="{}"/>"#,
                points.join(" ")
            );
        }
    }
}

fn legend_entry(series: &Series, drawn: bool) -> String {
    if drawn { series.label.clone() } else { format!("{} (no data)", series.label) }
}

// Labels too long for the widest legend are squeezed with textLength
// rather than cut, so the full label always stays in the file.
fn legend(out: &mut String, chart: &Chart, drawn: &[bool], left: f64, width: f64) {
    let height = 8.0 + LEGEND_ROW * chart.series.len() as f64;
    let _ = writeln!(
        out,
        r##"<rect x="{left:.2}" y="{PLOT_TOP:.2}" width="{width:.2}" height="{height:.2}" fill="white" stroke="#999999"/>"##
    );
    for (index, series) in chart.series.iter().enumerate() {
        let y = PLOT_TOP + 4.0 + LEGEND_ROW * (index as f64 + 0.5);
        let colour = PALETTE[index % PALETTE.len()];
        let _ = writeln!(
            out,
            r#"<line x1="{:.2}" y1="{y:.2}" x2="{:.2}" y2="{y:.2}" stroke="{colour}" stroke-width="2.00"/>"#,
            left + 8.0,
            left + 28.0
        );

        let entry = legend_entry(series, drawn[index]);
        let room = width - 42.0;
        let fit = if CHAR_WIDTH * entry.chars().count() as f64 > room {
            format!(r#" textLength="{room:.2}" lengthAdjust="spacingAndGlyphs""#)
        } else {
            String::new()
        };
        let _ = writeln!(
            out,
            r#"<text x="{:.2}" y="{:.2}" font-size="11"{fit}>{}</text>"#,
            left + 34.0,
            y + 4.0,
            escape(&entry)
        );
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn axis(label: &str, log: bool) -> Axis {
        Axis { label: label.to_string(), log }
    }

    fn series(label: &str, points: &[(f64, f64)]) -> Series {
        Series { label: label.to_string(), points: points.to_vec() }
    }

    fn linear_chart() -> Chart {
        Chart {
            title: "gm/ID against VGS".to_string(),
            x: axis("VGS (V)", false),
            y: axis("gm/ID (1/V)", false),
            series: vec![
                series("nfet L=0.5", &[(0.2, 24.0), (0.5, 18.0), (0.8, 9.5), (1.1, 5.2)]),
                series("pfet L=0.5", &[(0.2, 22.0), (0.5, 15.0), (0.8, 8.0), (1.1, 4.1)]),
            ],
        }
    }

    // labels of the ticks along the x axis, read back from the SVG
    fn x_labels(text: &str) -> Vec<String> {
        let mark = r#"" text-anchor="middle" stroke="none">"#;
        text.lines()
            .filter_map(|line| line.split_once(mark))
            .map(|(_, rest)| rest.trim_end_matches("</text>").to_string())
            .collect()
    }

    #[test]
    fn linear_chart_has_title_and_one_line_per_series() {
        let text = svg(&linear_chart(), "kudzu-sizer chart test").unwrap();
        assert!(text.starts_with("<svg "));
        assert!(text.trim_end().ends_with("</svg>"));
        assert!(text.contains(">gm/ID against VGS</text>"));
        assert!(text.contains(">kudzu-sizer chart test</text>"));
        assert_eq!(text.matches("<polyline").count(), 2);
        assert!(text.contains(PALETTE[0]) && text.contains(PALETTE[1]));
    }

    #[test]
    fn linear_ticks_pad_to_whole_steps() {
        let scale = Scale::linear(0.2, 1.1).unwrap();
        assert!(scale.low <= 0.2 && scale.high >= 1.1);
        let labels: Vec<&str> = scale.ticks.iter().filter_map(|tick| tick.label.as_deref()).collect();
        assert_eq!(labels, ["0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]);
    }

    #[test]
    fn log_axis_drops_zero_and_negative_points() {
        let chart = Chart {
            title: "ID/W".to_string(),
            x: axis("VGS (V)", false),
            y: axis("ID/W (A/um)", true),
            series: vec![series(
                "nfet",
                &[(0.1, 1e-9), (0.2, 1e-8), (0.3, 0.0), (0.4, 1e-6), (0.5, -1e-6), (0.6, 1e-5), (0.7, 1e-4)],
            )],
        };
        let text = svg(&chart, "").unwrap();

        // breaks after 1e-8, leaves 1e-6 alone, then 1e-5 to 1e-4
        assert_eq!(text.matches("<polyline").count(), 2);
        assert_eq!(text.matches("<circle").count(), 1);
        assert!(!text.contains("NaN") && !text.contains("inf"));
        assert!(!text.contains("(no data)"));
    }

    #[test]
    fn empty_chart_is_an_error() {
        let chart = Chart { title: "Empty sweep".to_string(), x: axis("x", false), y: axis("y", false), series: vec![] };
        let error = svg(&chart, "").unwrap_err();
        assert!(error.contains("Empty sweep"), "{error}");
    }

    #[test]
    fn all_nan_series_is_an_error() {
        let chart = Chart {
            title: "NaN sweep".to_string(),
            x: axis("x", false),
            y: axis("y", true),
            series: vec![series("broken", &[(f64::NAN, 1.0), (2.0, f64::NAN), (f64::NAN, f64::NAN)])],
        };
        let error = svg(&chart, "").unwrap_err();
        assert!(error.contains("NaN sweep"), "{error}");
    }

    #[test]
    fn short_series_is_listed_without_a_line() {
        let mut chart = linear_chart();
        chart.series.push(series("corner ss", &[(0.3, f64::INFINITY), (0.4, 10.0)]));
        let text = svg(&chart, "").unwrap();
        assert_eq!(text.matches("<polyline").count(), 2);
        assert!(text.contains(">corner ss (no data)</text>"));
    }

    #[test]
    fn text_is_escaped() {
        let mut chart = linear_chart();
        chart.title = "A & B".to_string();
        chart.series[0].label = "<&>".to_string();
        let text = svg(&chart, "made by <make chart>").unwrap();
        assert!(text.contains(">&lt;&amp;&gt;</text>"));
        assert!(text.contains(">A &amp; B</text>"));
        assert!(text.contains(">made by &lt;make chart&gt;</text>"));
        assert!(!text.contains("<&>"));
    }

    #[test]
    fn output_is_repeatable() {
        let chart = linear_chart();
        assert_eq!(svg(&chart, "note").unwrap(), svg(&chart, "note").unwrap());
    }

    #[test]
    fn log_ticks_label_every_decade() {
        let chart = Chart {
            title: "Decades".to_string(),
            x: axis("f (Hz)", true),
            y: axis("gain", false),
            series: vec![series("a", &[(1e-3, 1.0), (0.05, 2.0), (1e2, 3.0)])],
        };
        let text = svg(&chart, "").unwrap();
        assert_eq!(x_labels(&text), ["0.001", "0.01", "0.1", "1", "10", "100"]);

        // minor ticks at 2 and 5 of each decade, unlabelled
        let scale = Scale::log(1e-3, 1e2);
        assert_eq!(scale.ticks.len(), 6 + 2 * 5);
        assert_eq!(scale.ticks.iter().filter(|tick| tick.label.is_none()).count(), 10);
    }

    #[test]
    fn far_decades_use_exponent_labels() {
        let labels: Vec<String> = Scale::log(1e-9, 1e-4).ticks.into_iter().filter_map(|tick| tick.label).collect();
        assert_eq!(labels, ["1e-9", "1e-8", "1e-7", "1e-6", "1e-5", "1e-4"]);
    }
}
