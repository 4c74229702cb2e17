//! Error statistics and histograms for the reports.

/// Median of absolute values.
pub fn median_abs(values: &[f64]) -> f64 {
    if values.is_empty() {
        return f64::NAN;
    }
    let mut v: Vec<f64> = values.iter().map(|x| x.abs()).collect();
    v.sort_by(f64::total_cmp);
    let n = v.len();
    if n % 2 == 1 {
        v[n / 2]
    } else {
        0.5 * (v[n / 2 - 1] + v[n / 2])
    }
}

/// Largest absolute value, keeping its sign.
pub fn worst(values: &[f64]) -> f64 {
    values.iter().copied().fold(0.0, |w, x| if x.abs() > w.abs() { x } else { w })
}

/// Counts of values per bin; `edges` are the inner bin edges, ascending. Values below the first
/// edge fall in bin 0, above the last in the final bin.
pub fn bin_counts(values: &[f64], edges: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; edges.len() + 1];
    for &x in values {
        counts[edges.iter().take_while(|&&e| x >= e).count()] += 1;
    }
    counts
}

/// Bin labels for `edges` in percent, e.g. `< -10 %`, `-10 .. -5 %`, `≥ 10 %`.
pub fn bin_labels(edges: &[f64]) -> Vec<String> {
    let pct = |x: f64| format!("{}", 100.0 * x);
    let mut labels = vec![format!("< {} %", pct(edges[0]))];
    for w in edges.windows(2) {
        labels.push(format!("{} .. {} %", pct(w[0]), pct(w[1])));
    }
    labels.push(format!("≥ {} %", pct(edges[edges.len() - 1])));
    labels
}

/// A text histogram (one row per bin, bar of `#`) for a markdown code block.
pub fn text_histogram(values: &[f64], edges: &[f64]) -> String {
    let counts = bin_counts(values, edges);
    let labels = bin_labels(edges);
    let max = counts.iter().copied().max().unwrap_or(0).max(1);
    let width = labels.iter().map(|l| l.chars().count()).max().unwrap_or(0);
    let mut out = String::new();
    for (l, c) in labels.iter().zip(&counts) {
        let bar = "#".repeat((c * 50).div_ceil(max));
        out.push_str(&format!("{l:>width$} | {c:>4} {bar}\n"));
    }
    out
}

/// Text escaped for XML character data.
fn xml_text(s: &str) -> String {
    s.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// A small SVG bar chart of several series over the same bins (one colour per series).
pub fn svg_histogram(title: &str, edges: &[f64], series: &[(&str, &[f64])]) -> String {
    let labels = bin_labels(edges);
    let counts: Vec<Vec<usize>> = series.iter().map(|(_, v)| bin_counts(v, edges)).collect();
    let max = counts.iter().flatten().copied().max().unwrap_or(0).max(1) as f64;
    let (w, h, left, bottom, top) = (640.0, 300.0, 40.0, 70.0, 30.0);
    let plot_h = h - bottom - top;
    let slot = (w - left - 10.0) / labels.len() as f64;
    let bar = slot * 0.8 / series.len().max(1) as f64;
    let colours = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e"];
    let mut s = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" font-family=\"sans-serif\" font-size=\"10\">\n\
         <rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n<text x=\"{left}\" y=\"18\" font-size=\"13\">{}</text>\n",
        xml_text(title)
    );
    for (k, c) in counts.iter().enumerate() {
        for (i, &n) in c.iter().enumerate() {
            let bh = plot_h * n as f64 / max;
            let x = left + i as f64 * slot + slot * 0.1 + k as f64 * bar;
            let y = top + plot_h - bh;
            s.push_str(&format!(
                "<rect x=\"{x:.1}\" y=\"{y:.1}\" width=\"{bar:.1}\" height=\"{bh:.1}\" fill=\"{}\"><title>{n}</title></rect>\n",
                colours[k % colours.len()]
            ));
        }
    }
    for (i, l) in labels.iter().enumerate() {
        let l = xml_text(l);
        let x = left + (i as f64 + 0.5) * slot;
        let y = h - bottom + 12.0;
        s.push_str(&format!("<text x=\"{x:.1}\" y=\"{y:.1}\" text-anchor=\"end\" transform=\"rotate(-40 {x:.1} {y:.1})\">{l}</text>\n"));
    }
    s.push_str(&format!("<text x=\"4\" y=\"{:.1}\">{}</text>\n", top + 8.0, max as usize));
    for (k, (name, _)) in series.iter().enumerate() {
        let x = w - 200.0;
        let y = 16.0 + 12.0 * k as f64;
        s.push_str(&format!(
            "<rect x=\"{x}\" y=\"{:.1}\" width=\"10\" height=\"8\" fill=\"{}\"/><text x=\"{:.1}\" y=\"{y:.1}\">{name}</text>\n",
            y - 8.0,
            colours[k % colours.len()],
            x + 14.0,
            name = xml_text(name)
        ));
    }
    s.push_str("</svg>\n");
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn statistics_of_a_small_sample() {
        let v = [0.01, -0.04, 0.02, -0.03];
        assert!((median_abs(&v) - 0.025).abs() < 1e-15);
        assert_eq!(worst(&v), -0.04);
        assert_eq!(bin_counts(&v, &[-0.02, 0.0, 0.02]), vec![2, 0, 1, 1]);
        assert_eq!(bin_labels(&[-0.05, 0.05]), vec!["< -5 %", "-5 .. 5 %", "≥ 5 %"]);
    }

    #[test]
    fn histograms_show_every_bin() {
        let t = text_histogram(&[0.0, 0.0, 0.1], &[0.05]);
        assert_eq!(t.lines().count(), 2);
        assert!(t.lines().next().unwrap().contains("   2"));
        let s = svg_histogram("x", &[0.05], &[("a", &[0.0, 0.1])]);
        assert_eq!(s.matches("<rect x=").count(), 2 + 1);
        // labels such as "< 5 %" are escaped
        assert!(s.contains("&lt; 5 %") && !s.contains(">< 5 %"));
    }
}
