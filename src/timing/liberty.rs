//! Liberty with timing: the leakage library of a cell and corner (src/cell/library.rs, kept as
//! it is) with the kit's table templates added to the header, every measured arc attached to its
//! pin, and `max_capacitance` on each output pin (the largest load of its delay tables, the
//! range the tables were measured over).
//!
//! Files: `<out>/lib/<corner>/<cell>_timing.lib` per cell and `<out>/lib/<library>.lib` merged,
//! with the library named `jleak_SEQ_<flavour>_<corner>_timing` (`..._timing_cdl` when timed
//! from the schematic netlists), so that it never clashes with the leakage-only library.

use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use serde::Serialize;

use super::delay::NetlistKind;
use super::{attach_arcs, cell_arcs_with, kit_templates, template_groups, TimingArc};
use crate::cell::catalogue::CellInfo;
use crate::cell::library::{cell_liberty_text, library_name, Engine, KitLibrary};
use crate::cell::pin_cap::pin_capacitances;
use crate::kit::{corner_vdd, Flavour, Kit, Pvt};
use crate::cell::leakage::LeakageJob;
use crate::liberty::writer::sig;
use crate::liberty::{parse_group_tree, write_group, Group};
use crate::spice::cache::write_atomic;
use crate::spice::Cache;

/// `jleak_SEQ_RVT_SS_150C_timing` (extracted) or `jleak_SEQ_RVT_SS_150C_timing_cdl`.
pub fn timing_library_name(flavour: Flavour, pvt: Pvt, netlist: NetlistKind) -> String {
    let suffix = match netlist {
        NetlistKind::Extracted => "_timing",
        NetlistKind::Schematic => "_timing_cdl",
    };
    format!("{}{suffix}", library_name(flavour, pvt))
}

/// `<out>/lib/SS_150C/DFFHQNx1_ASAP7_75t_R_timing.lib` (`_timing_cdl` for the schematic).
pub fn timing_cell_path(out: &Path, pvt: Pvt, cell: &str, netlist: NetlistKind) -> PathBuf {
    let suffix = if netlist == NetlistKind::Extracted { "_timing" } else { "_timing_cdl" };
    out.join("lib").join(pvt.name()).join(format!("{cell}{suffix}.lib"))
}

/// `<out>/lib/jleak_SEQ_RVT_SS_150C_timing.lib`.
pub fn timing_merged_path(out: &Path, flavour: Flavour, pvt: Pvt, netlist: NetlistKind) -> PathBuf {
    out.join("lib").join(format!("{}.lib", timing_library_name(flavour, pvt, netlist)))
}

/// What was written for one cell at one corner.
#[derive(Clone, Debug, Serialize)]
pub struct CellTiming {
    pub cell: String,
    pub base: String,
    pub flavour: Flavour,
    pub pvt: Pvt,
    pub netlist: NetlistKind,
    pub path: PathBuf,
    pub arcs: Vec<TimingArc>,
}

/// Adds templates, arcs and output `max_capacitance` to a one-cell leakage Liberty text.
pub fn add_timing(leakage_text: &str, kit_lib: &KitLibrary, arcs: &[TimingArc], library: &str, note: &str) -> Result<String> {
    let mut lib = parse_group_tree(leakage_text, "leakage Liberty")?;
    lib.names = vec![library.to_string()];
    if let Some(a) = lib.attributes.iter_mut().find(|a| a.name == "comment") {
        if let crate::liberty::AttributeValue::Simple(v) = &mut a.value {
            v.text = format!("{}; {note}", v.text);
        }
    }
    let templates = kit_templates(&kit_lib.tree)?;
    let mut used: Vec<&str> = Vec::new();
    for arc in arcs {
        for (_, t) in &arc.tables {
            if !used.contains(&t.template.as_str()) {
                used.push(&t.template);
            }
        }
    }
    let at = lib.groups.iter().position(|g| g.kind == "cell").context("leakage Liberty without a cell")?;
    for (k, g) in template_groups(&templates, &used)?.into_iter().enumerate() {
        lib.groups.insert(at + k, g);
    }
    let cell: &mut Group = lib.groups.iter_mut().find(|g| g.kind == "cell").context("no cell group")?;
    attach_arcs(cell, arcs)?;
    for pin in cell.groups.iter_mut().filter(|g| g.kind == "pin") {
        let name = pin.names.first().cloned().unwrap_or_default();
        let max_load = arcs
            .iter()
            .filter(|a| a.pin == name)
            .flat_map(|a| a.tables.iter().filter(|(k, _)| k.starts_with("cell_")))
            .filter_map(|(_, t)| t.indices.get(1).and_then(|i| i.last().copied()))
            .fold(None, |m: Option<f64>, v| Some(m.map_or(v, |m| m.max(v))));
        if let Some(c) = max_load {
            pin.set("max_capacitance", sig(c, 6));
        }
    }
    Ok(write_group(&lib))
}

/// Characterises `cell` at `pvt` (leakage, pin capacitance, delay arcs) and writes its timing
/// Liberty under `out`.
#[allow(clippy::too_many_arguments)]
pub fn write_cell_timing(
    kit: &Kit,
    cache: &Cache,
    kit_lib: &KitLibrary,
    cell: &CellInfo,
    pvt: Pvt,
    engine: Engine,
    netlist: NetlistKind,
    constraints: Option<crate::timing::constraint::search::Method>,
    out: &Path,
) -> Result<CellTiming> {
    let vdd = corner_vdd(kit, pvt.corner)?;
    let job = LeakageJob { kit, cell, corner: pvt.corner, vdd, temp: pvt.temp };
    let states = engine.state_leakage(cache, &job)?;
    let caps = pin_capacitances(kit, cache, cell, pvt.corner, vdd, pvt.temp)?;
    let arcs = cell_arcs_with(kit, cache, kit_lib, cell, pvt, netlist, constraints)?;
    let leakage = cell_liberty_text(kit_lib, cell, pvt, vdd, engine, &states, &caps)?;
    let tables = match constraints {
        Some(m) => format!("delay, transition and constraint tables, the constraints by the {} search", m.name()),
        None => "delay and transition tables; no constraint arcs".to_string(),
    };
    let note = format!("timing ({tables}) from ngspice runs of the kit's {netlist} netlists, input edges shaped as the kit's driver waveforms");
    let text = add_timing(&leakage, kit_lib, &arcs, &timing_library_name(cell.flavour, pvt, netlist), &note)?;
    let path = timing_cell_path(out, pvt, &cell.name, netlist);
    write_atomic(&path, text.as_bytes())?;
    Ok(CellTiming { cell: cell.name.clone(), base: cell.base.clone(), flavour: cell.flavour, pvt, netlist, path, arcs })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Corner;
    use crate::timing::kit_arcs;

    /// Templates go before the cell, arcs onto their pins, max_capacitance onto the output; the
    /// library is renamed and the comment says where the timing came from.
    #[test]
    fn timing_is_added_to_a_leakage_library() {
        let kit = Kit::from_env().unwrap();
        let kit_lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
        let name = "DFFHQNx1_ASAP7_75t_R";
        let arcs: Vec<TimingArc> =
            kit_arcs(kit_lib.cell(name).unwrap()).unwrap().into_iter().filter(crate::timing::characterise::is_delay_arc).collect();
        let leakage = format!(
            "library (jleak_SEQ_RVT_TT_25C) {{\n  comment : \"leakage\";\n  cell ({name}) {{\n    pin (QN) {{\n      direction : output;\n    }}\n    pin (CLK) {{\n      direction : input;\n    }}\n  }}\n}}\n"
        );
        let text = add_timing(&leakage, &kit_lib, &arcs, "jleak_SEQ_RVT_TT_25C_timing", "timing note").unwrap();
        let lib = parse_group_tree(&text, "t").unwrap();
        assert_eq!(lib.names, ["jleak_SEQ_RVT_TT_25C_timing"]);
        assert_eq!(lib.simple("comment").unwrap().0.text, "leakage; timing note");
        let kinds: Vec<&str> = lib.groups.iter().map(|g| g.kind.as_str()).collect();
        assert_eq!(kinds, ["lu_table_template", "cell"]);
        let qn = lib.groups[1].groups_of("pin").next().unwrap();
        assert_eq!(qn.simple("max_capacitance").unwrap().0.text, "46.08");
        assert_eq!(qn.groups_of("timing").count(), 1);
        assert!(lib.groups[1].groups_of("pin").nth(1).unwrap().simple("max_capacitance").is_none());
    }
}
