//! SPICE deck templates and the text tables ngspice writes with `wrdata`.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::limits::Limits;

/// The deck templates shipped in `decks/`, compiled into the binary.
const TEMPLATES: &[(&str, &str)] = &[
    ("device_sweep.sp", include_str!("../../decks/device_sweep.sp")),
    ("stack_op.sp", include_str!("../../decks/stack_op.sp")),
    ("stack_tran.sp", include_str!("../../decks/stack_tran.sp")),
    ("cell_tran.sp", include_str!("../../decks/cell_tran.sp")),
    ("cell_op.sp", include_str!("../../decks/cell_op.sp")),
    ("cell_probe.sp", include_str!("../../decks/cell_probe.sp")),
    ("pin_cap.sp", include_str!("../../decks/pin_cap.sp")),
    ("inverter_op.sp", include_str!("../../decks/inverter_op.sp")),
    ("solver_devices.sp", include_str!("../../decks/solver_devices.sp")),
    ("solver_caps.sp", include_str!("../../decks/solver_caps.sp")),
    ("variant_sleep.sp", include_str!("../../decks/variant_sleep.sp")),
    ("variant_delay.sp", include_str!("../../decks/variant_delay.sp")),
    ("timing_delay.sp", include_str!("../../decks/timing_delay.sp")),
    ("timing_constraint.sp", include_str!("../../decks/timing_constraint.sp")),
    ("validate_leakage_op.sp", include_str!("../../decks/validate_leakage_op.sp")),
    ("validate_leakage_tran.sp", include_str!("../../decks/validate_leakage_tran.sp")),
    ("validate_path.sp", include_str!("../../decks/validate_path.sp")),
    ("validate_pin_cap.sp", include_str!("../../decks/validate_pin_cap.sp")),
    ("validate_timing.sp", include_str!("../../decks/validate_timing.sp")),
];

/// Every template's name, in the registry's order.
pub fn template_names() -> impl Iterator<Item = &'static str> {
    TEMPLATES.iter().map(|(n, _)| *n)
}

/// Text of the template `decks/<name>`.
pub fn template(name: &str) -> Result<&'static str> {
    TEMPLATES
        .iter()
        .find(|(n, _)| *n == name)
        .map(|(_, t)| *t)
        .with_context(|| format!("no deck template decks/{name}"))
}

/// Replaces every `{{key}}` of `decks/<name>` by its value. A placeholder without a value, or a
/// value for a placeholder the template does not have, is an error naming the deck.
pub fn render(name: &str, vars: &[(&str, String)]) -> Result<String> {
    render_text(name, template(name)?, vars)
}

/// [`render`] on a given template text (`name` is used in messages only).
pub fn render_text(name: &str, text: &str, vars: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(text.len() + 256);
    let mut used = vec![false; vars.len()];
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after
            .find("}}")
            .with_context(|| format!("decks/{name}: unterminated '{{{{' placeholder"))?;
        let key = after[..end].trim();
        match vars.iter().position(|(k, _)| *k == key) {
            Some(i) => {
                used[i] = true;
                out.push_str(&vars[i].1);
            }
            None => bail!("decks/{name}: no value given for placeholder {{{{{key}}}}}"),
        }
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(i) = used.iter().position(|u| !u) {
        bail!("decks/{name}: value given for {{{{{}}}}}, which the template does not use", vars[i].0);
    }
    Ok(out)
}

/// A rendered deck, ready to run.
#[derive(Clone, Debug)]
pub struct Deck {
    /// Template file the deck was rendered from (`device_sweep.sp`), named in errors.
    pub template: String,
    /// What the deck simulates (e.g. `nmos/pmos R TT`), named in errors.
    pub label: String,
    /// The rendered deck text (its count limits included).
    pub text: String,
    /// Files the deck includes (model cards); their contents are part of the cache key.
    pub includes: Vec<PathBuf>,
    /// OSDI model binary loaded through `.spiceinit`; its content is part of the cache key.
    pub osdi: PathBuf,
    /// Output files the deck must write into its run folder.
    pub outputs: Vec<String>,
    /// The count limits rendered into [`Deck::text`], and the hang-breaker.
    pub limits: Limits,
    /// Rows of an output file kept from a time on (see [`Window`]).
    pub window: Option<Window>,
}

/// The rows of a `wrdata` output (first column: time) that a deck keeps: those at or after
/// `from`, as ngspice writes them with a `tran` start time. Decks run from t = 0 so that the
/// time-point limit counts every point, and drop the earlier rows here, before the output is
/// judged and stored.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub file: String,
    pub from: f64,
}

impl Deck {
    /// `decks/<template>` rendered with `vars` and the placeholders of `limits`; label,
    /// includes, OSDI model and outputs are set with the builder methods below.
    pub fn new(template: &str, vars: &[(&str, String)], limits: Limits) -> Result<Deck> {
        let mut all: Vec<(&str, String)> = vars.to_vec();
        all.extend(limits.vars());
        Ok(Deck {
            template: template.into(),
            label: String::new(),
            text: render(template, &all)?,
            includes: Vec::new(),
            osdi: PathBuf::new(),
            outputs: Vec::new(),
            limits,
            window: None,
        })
    }

    pub fn label(self, label: impl Into<String>) -> Deck {
        Deck { label: label.into(), ..self }
    }

    /// The model card (an included file) and the OSDI model.
    pub fn model(mut self, card: &Path, osdi: &Path) -> Deck {
        self.includes.push(card.to_path_buf());
        self.osdi = osdi.to_path_buf();
        self
    }

    pub fn output(mut self, name: &str) -> Deck {
        self.outputs.push(name.into());
        self
    }

    pub fn outputs(mut self, names: impl IntoIterator<Item = String>) -> Deck {
        self.outputs.extend(names);
        self
    }

    /// Keeps the rows of output `file` from time `from` on (s).
    pub fn window(self, file: &str, from: f64) -> Deck {
        Deck { window: Some(Window { file: file.into(), from }), ..self }
    }

    /// `decks/<template> (<label>)`, used in error messages.
    pub fn describe(&self) -> String {
        if self.label.is_empty() {
            format!("decks/{}", self.template)
        } else {
            format!("decks/{} ({})", self.template, self.label)
        }
    }
}

/// A time written as picoseconds (`123.456p`), back in seconds: a deck's window starts where the
/// deck text says its start time is.
pub fn seconds_of_ps(t: &str) -> f64 {
    t.trim_end_matches('p').parse::<f64>().map_or(f64::NAN, |v| v * 1e-12)
}

/// The rows of a `wrdata` text at or after `from` in its first column (the header line kept).
pub fn rows_from(text: &str, from: f64) -> String {
    let mut out = String::with_capacity(text.len());
    let mut lines = text.lines();
    if let Some(h) = lines.next() {
        out.push_str(h);
        out.push('\n');
    }
    for l in lines {
        let t = l.split_whitespace().next().and_then(|w| w.parse::<f64>().ok());
        if t.is_none_or(|t| t >= from) {
            out.push_str(l);
            out.push('\n');
        }
    }
    out
}

/// A table written by ngspice's `wrdata` with `wr_vecnames` (and usually `wr_singlescale`):
/// one header line of vector names, then one row of numbers per point.
#[derive(Clone, Debug)]
pub struct WrTable {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl WrTable {
    pub fn parse(text: &str) -> Result<WrTable> {
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let header = lines.next().context("empty wrdata file")?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        let mut rows = Vec::new();
        for (i, line) in lines.enumerate() {
            let row: Vec<f64> = line
                .split_whitespace()
                .map(|w| w.parse::<f64>().with_context(|| format!("row {}: '{w}' is not a number", i + 1)))
                .collect::<Result<_>>()?;
            if row.len() != names.len() {
                bail!("row {} has {} values, header has {} names", i + 1, row.len(), names.len());
            }
            if row.iter().any(|v| !v.is_finite()) {
                bail!("row {} holds a non-finite value: {line}", i + 1);
            }
            rows.push(row);
        }
        Ok(WrTable { names, rows })
    }

    /// Index of a column by vector name (case-insensitive, as ngspice lower-cases names).
    pub fn col(&self, name: &str) -> Result<usize> {
        self.names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .with_context(|| format!("no column '{name}' in wrdata header {:?}", self.names))
    }
}

/// Formats a number for a deck the way Rust prints it shortest (`0.1`, `-40`, `2e-8`).
pub fn num(v: f64) -> String {
    format!("{v}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_replaces_and_checks() {
        let t = "a {{x}} b {{ y }} {{x}}";
        let r = render_text("t.sp", t, &[("x", "1".into()), ("y", "2".into())]).unwrap();
        assert_eq!(r, "a 1 b 2 1");
        let e = render_text("t.sp", t, &[("x", "1".into())]).unwrap_err().to_string();
        assert!(e.contains("decks/t.sp") && e.contains("{{y}}"), "{e}");
        let e = render_text("t.sp", "{{x}}", &[("x", "1".into()), ("z", "1".into())]).unwrap_err();
        assert!(e.to_string().contains("{{z}}"));
    }

    #[test]
    fn templates_exist() {
        assert!(template("device_sweep.sp").unwrap().contains("{{model_card}}"));
        assert!(template("stack_op.sp").unwrap().contains("{{devices}}"));
    }

    #[test]
    fn every_template_carries_the_count_limits() {
        for name in template_names() {
            let t = template(name).unwrap();
            assert!(t.contains("{{limit_options}}") && t.contains("{{limit_control}}"), "decks/{name} lacks a limit placeholder");
            assert!(t.contains("rusage totiter traniter tranpoints accept rejected"), "decks/{name} does not report its counts");
        }
    }

    #[test]
    fn a_window_keeps_the_rows_from_its_start() {
        let t = " time v(a)\n 1e-9 0\n 2e-9 1\n 3e-9 2\n";
        assert_eq!(rows_from(t, 2e-9), " time v(a)\n 2e-9 1\n 3e-9 2\n");
        assert_eq!(rows_from(t, 0.0), t);
    }

    #[test]
    fn wrdata_parses() {
        let t = WrTable::parse(" v-sweep  i(VD)\n 0.0 1e-12\n 1.0e-2 -2.5e-12\n").unwrap();
        assert_eq!(t.col("I(vd)").unwrap(), 1);
        assert_eq!(t.rows[1][1], -2.5e-12);
        assert!(WrTable::parse("a b\n1\n").is_err());
    }
}
