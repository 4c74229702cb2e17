//! One `timing ()` group of an output or input pin: what it relates (pin, related_pin, when),
//! its Liberty kind (timing_type, timing_sense) and its tables (cell_rise, rise_transition,
//! rise_constraint, ...).

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::table::Table;
use crate::liberty::Group;

/// Table kinds a timing group may hold, in the order they are written.
const TABLE_KINDS: &[&str] = &[
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
];

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TimingArc {
    /// The pin whose group holds the arc (the output, or the constrained input).
    pub pin: String,
    pub related_pin: String,
    /// Liberty's name: rising_edge, setup_rising, recovery_rising, min_pulse_width, clear, ...
    pub timing_type: String,
    /// positive_unate, negative_unate or non_unate.
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// (table kind, table), e.g. ("cell_rise", ...).
    pub tables: Vec<(String, Table)>,
}

impl TimingArc {
    /// The table of one kind, if the arc has it.
    pub fn table(&self, kind: &str) -> Option<&Table> {
        self.tables.iter().find(|(k, _)| k == kind).map(|(_, t)| t)
    }

    /// `QN <- CLK rising_edge`, for messages and reports.
    pub fn label(&self) -> String {
        let when = self.when.as_deref().map(|w| format!(" when {w}")).unwrap_or_default();
        format!("{} <- {} {}{when}", self.pin, self.related_pin, self.timing_type)
    }
}

fn text(g: &Group, name: &str) -> Option<String> {
    g.simple(name).map(|(v, _)| v.text.clone())
}

/// Every timing group of a kit cell group, with the kit's tables (the reference only).
pub fn kit_arcs(kit_cell: &Group) -> Result<Vec<TimingArc>> {
    let cell = kit_cell.names.join(",");
    let mut arcs = Vec::new();
    for pin in kit_cell.groups_of("pin") {
        let pin_name = pin.names.first().cloned().with_context(|| format!("cell {cell}: pin group without a name"))?;
        for t in pin.groups_of("timing") {
            let what = format!("cell {cell} pin {pin_name} timing (line {})", t.line);
            let related_pin = text(t, "related_pin").with_context(|| format!("{what}: no related_pin"))?;
            let timing_type = text(t, "timing_type").unwrap_or_else(|| "combinational".into());
            let mut tables = Vec::new();
            for g in &t.groups {
                if TABLE_KINDS.contains(&g.kind.as_str()) {
                    tables.push((g.kind.clone(), Table::from_group(g, &format!("{what} {}", g.kind))?));
                }
            }
            arcs.push(TimingArc {
                pin: pin_name.clone(),
                related_pin,
                timing_type,
                timing_sense: text(t, "timing_sense"),
                when: text(t, "when"),
                tables,
            });
        }
    }
    Ok(arcs)
}

/// The `timing ()` group of an arc; tables in [`TABLE_KINDS`] order.
pub fn timing_group(arc: &TimingArc) -> Result<Group> {
    let mut g = Group::new("timing", &[]);
    g.set_quoted("related_pin", &arc.related_pin);
    if let Some(s) = &arc.timing_sense {
        g.set("timing_sense", s.clone());
    }
    g.set("timing_type", arc.timing_type.clone());
    if let Some(w) = &arc.when {
        g.set_quoted("when", w.clone());
    }
    for (kind, _) in &arc.tables {
        if !TABLE_KINDS.contains(&kind.as_str()) {
            bail!("arc {}: unknown table kind {kind}", arc.label());
        }
    }
    for kind in TABLE_KINDS {
        if let Some(t) = arc.table(kind) {
            t.check().with_context(|| format!("arc {}", arc.label()))?;
            g.groups.push(t.group(kind));
        }
    }
    Ok(g)
}

/// Adds each arc's timing group to its pin group in `cell` (a cell group from
/// [`crate::liberty::writer::cell_group`]).
pub fn attach_arcs(cell: &mut Group, arcs: &[TimingArc]) -> Result<()> {
    let name = cell.names.join(",");
    for arc in arcs {
        let group = timing_group(arc)?;
        let pin = cell
            .groups
            .iter_mut()
            .find(|g| g.kind == "pin" && g.names.first() == Some(&arc.pin))
            .with_context(|| format!("cell {name}: no pin {} for arc {}", arc.pin, arc.label()))?;
        pin.groups.push(group);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::library::KitLibrary;
    use crate::kit::{Corner, Flavour, Kit};
    use crate::liberty::{parse_group_tree, write_group};

    /// The kit's DFFHQNx1 arcs read, written and read back give the same arcs.
    #[test]
    fn kit_arcs_round_trip() {
        let kit = Kit::from_env().unwrap();
        let lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
        let cell = lib.tree.groups_of("cell").find(|g| g.names[0] == "DFFHQNx1_ASAP7_75t_R").unwrap();
        let arcs = kit_arcs(cell).unwrap();
        let types: Vec<&str> = arcs.iter().map(|a| a.timing_type.as_str()).collect();
        for t in ["rising_edge", "setup_rising", "hold_rising", "min_pulse_width"] {
            assert!(types.contains(&t), "{t} missing from {types:?}");
        }
        let clk_q = arcs.iter().find(|a| a.timing_type == "rising_edge").unwrap();
        assert_eq!(clk_q.table("cell_rise").unwrap().values.len(), 7);
        let mut g = Group::new("cell", &["X"]);
        g.groups.push(Group::new("pin", &[&clk_q.pin]));
        attach_arcs(&mut g, std::slice::from_ref(clk_q)).unwrap();
        let back = parse_group_tree(&write_group(&g), "t").unwrap();
        let again = kit_arcs(&back).unwrap();
        assert_eq!(again.len(), 1);
        assert_eq!(again[0].tables.len(), clk_q.tables.len());
        for ((k1, a), (k2, b)) in again[0].tables.iter().zip(&clk_q.tables) {
            assert_eq!(k1, k2);
            for (ra, rb) in a.values.iter().zip(&b.values) {
                for (x, y) in ra.iter().zip(rb) {
                    assert!((x - y).abs() <= 1e-5 * y.abs().max(1.0), "{x} vs {y}");
                }
            }
        }
        assert!(attach_arcs(&mut Group::new("cell", &["X"]), std::slice::from_ref(clk_q)).is_err());
    }
}
