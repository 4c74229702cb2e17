//! The delay arcs of one cell at one corner, measured in ngspice: which arcs exist (pin,
//! related_pin, timing_type, timing_sense, when) and their table templates come from the kit's
//! Liberty by code; every value is the project's own measurement ([`super::delay`]).
//!
//! Delay arcs are the timing groups with `cell_rise`/`cell_fall` tables: `rising_edge` and
//! `falling_edge` (CLK to Q/QN, a latch opening), `combinational` (a transparent latch's D to Q,
//! the clock gate's CLK to GCLK; `combinational_rise`/`_fall` where the kit splits one output
//! edge by `when`) and the asynchronous `clear`/`preset` arcs. An arc without `when` beside
//! arcs of the same pins with `when`s is the default for states none of them names: each of
//! its tables is the point-wise worst (largest) of its own measurement and those arcs' tables
//! of the same kind ([`worst_default`]). The kit's own `when` arcs differ from each other
//! by up to 8 % (ICGx1 GCLK fall_transition at 320 ps, 0.72 fF: 13.9 ps with ENA, 15.0 ps
//! with !ENA*!SE), so a default measured in one state is off by that much in another. Per arc and output
//! edge a [`Scenario`] sets the cell up; per input transition of the template one deck holds
//! one instance per output load. The related pin's measured edge has the shape of the kit's
//! driver waveform named by the pin (`driver_waveform_rise/fall`, read by code: the input the
//! kit's tables were measured with), or is a linear ramp where the pin names none.

use crate::timing::constraint::search::Method;
use std::collections::HashMap;

use anyhow::{bail, Context, Result};
use rayon::prelude::*;

use super::delay::{measure, CellNetlist, DelayJob, NetlistKind, Point};
use super::stimulus::{pin_drivers, scenario, DriverWaveform, Scenario, Thresholds};
use super::{kit_arcs, kit_templates, Sample, Table, Template, TimingArc};
use crate::cell::catalogue::CellInfo;
use crate::cell::library::KitLibrary;
use crate::cell::states::Behaviour;
use crate::kit::{corner_vdd, Kit, Pvt};
use crate::spice::Cache;

/// Timing types of the delay arcs this module measures.
const DELAY_TYPES: &[&str] = &["rising_edge", "falling_edge", "combinational", "combinational_rise", "combinational_fall", "clear", "preset"];

/// Whether an arc is a delay arc (see the module documentation).
pub fn is_delay_arc(arc: &TimingArc) -> bool {
    DELAY_TYPES.contains(&arc.timing_type.as_str()) && (arc.table("cell_rise").is_some() || arc.table("cell_fall").is_some())
}

/// (delay table, transition table, output rises) of the two output edges.
const EDGES: [(&str, &str, bool); 2] = [("cell_rise", "rise_transition", true), ("cell_fall", "fall_transition", false)];

/// A table's template name and the index values it is measured on.
struct Grid {
    template: String,
    indices: Vec<Vec<f64>>,
}

/// The template of a kit table, checked to be (input transition, output load).
fn delay_template<'a>(templates: &'a [Template], name: &str) -> Result<&'a Template> {
    let t = templates.iter().find(|t| t.name == name).with_context(|| format!("template {name} is not in the kit's library"))?;
    if t.variables != ["input_net_transition", "total_output_net_capacitance"] {
        bail!("template {name}: variables {:?}, expected input_net_transition and total_output_net_capacitance", t.variables);
    }
    Ok(t)
}

/// Every timing arc of `cell` at `pvt`: the delay arcs measured here, then, with
/// `constraints`, the constraint arcs of [`crate::timing::constraint`]. Reads the kit's Liberty
/// for the corner; see [`cell_arcs_with`].
pub fn cell_arcs(kit: &Kit, cache: &Cache, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, constraints: Option<Method>) -> Result<Vec<TimingArc>> {
    let kit_lib = KitLibrary::read(kit, cell.flavour, pvt.corner)?;
    cell_arcs_with(kit, cache, &kit_lib, cell, pvt, netlist, constraints)
}

/// [`cell_arcs`] with the kit's library already read.
/// The constraint arcs (setup/hold, recovery/removal, min_pulse_width), searched by the method
/// given, follow the delay arcs.
pub fn cell_arcs_with(kit: &Kit, cache: &Cache, kit_lib: &KitLibrary, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, constraints: Option<Method>) -> Result<Vec<TimingArc>> {
    let mut arcs = delay_arcs(kit, cache, kit_lib, cell, pvt, netlist)?;
    if let Some(method) = constraints {
        arcs.extend(crate::timing::constraint::constraint_arcs(kit, cache, cell, pvt, netlist, method)?);
    }
    Ok(arcs)
}

/// The delay arcs of `cell` at `pvt`, in the kit's order.
pub fn delay_arcs(kit: &Kit, cache: &Cache, kit_lib: &KitLibrary, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind) -> Result<Vec<TimingArc>> {
    delay_arcs_at(kit, cache, kit_lib, cell, pvt, netlist, Sample::All)
}

/// [`delay_arcs`] measured only at the table points `sample` picks; the other values of each
/// table are NaN (such tables serve the comparison with the kit, never a Liberty file:
/// [`Table::check`] refuses them).
pub fn delay_arcs_at(kit: &Kit, cache: &Cache, kit_lib: &KitLibrary, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, sample: Sample) -> Result<Vec<TimingArc>> {
    let kit_cell = kit_lib.cell(&cell.name)?;
    let templates = kit_templates(&kit_lib.tree)?;
    let thresholds = Thresholds::from_library(&kit_lib.tree)?;
    let behaviour = Behaviour::of(cell)?;
    let states = behaviour.states()?;
    let reference: Vec<TimingArc> = kit_arcs(kit_cell)?.into_iter().filter(is_delay_arc).collect();

    // (arc, edge) -> scenario and template; identical scenarios are measured once
    // the grid is the kit table's own index values where it gives them (the x2 cells double
    // the template's loads), else the template's
    let mut plan: Vec<(usize, usize, usize, Grid)> = Vec::new();
    let mut scenarios: Vec<Scenario> = Vec::new();
    for (a, arc) in reference.iter().enumerate() {
        let mut prefer: Option<Vec<bool>> = None;
        for (e, (kind, _, rises)) in EDGES.iter().enumerate() {
            let Some(table) = arc.table(kind) else { continue };
            let s = scenario(cell, &behaviour, &states, arc, *rises, prefer.as_deref())?;
            prefer = Some(s.after.clone());
            let id = scenarios.iter().position(|x| *x == s).unwrap_or_else(|| {
                scenarios.push(s);
                scenarios.len() - 1
            });
            let t = delay_template(&templates, &table.template)?;
            let indices = if table.indices.len() == 2 { table.indices.clone() } else { t.indices.clone() };
            plan.push((a, e, id, Grid { template: t.name.clone(), indices }));
        }
    }
    // one job per scenario and input transition, with the sampled loads of that row
    let mut jobs: Vec<(usize, f64, Vec<f64>)> = Vec::new();
    for (_, _, id, t) in &plan {
        let id = *id;
        for (i, &slew) in t.indices[0].iter().enumerate() {
            let loads = row_loads(t, sample, i);
            if !jobs.iter().any(|(j, s, l)| *j == id && *s == slew && *l == loads) {
                jobs.push((id, slew, loads));
            }
        }
    }
    let vdd = corner_vdd(kit, pvt.corner)?;
    let net = CellNetlist::of(kit, cell, netlist)?;
    let (card, osdi) = (kit.model_card(pvt.corner)?, kit.osdi()?);
    let job = DelayJob { cell, netlist: &net, card: &card, osdi: &osdi, corner: pvt.corner, vdd, temp: pvt.temp, thresholds: &thresholds };
    // the kit's driver waveform of each related pin (its tables were measured with that shape)
    let mut drivers: HashMap<String, Option<(DriverWaveform, DriverWaveform)>> = HashMap::new();
    for s in &scenarios {
        let pin = &s.inputs[s.related];
        if !drivers.contains_key(pin) {
            drivers.insert(pin.clone(), pin_drivers(&kit_lib.tree, kit_cell, pin)?);
        }
    }
    let driver = |s: &Scenario| drivers[&s.inputs[s.related]].as_ref().map(|(r, f)| if s.related_rises() { r } else { f });
    let measured: Vec<Vec<Point>> = jobs
        .par_iter()
        .map(|(id, slew, loads)| measure(cache, &job, &scenarios[*id], *slew, loads, driver(&scenarios[*id])))
        .collect::<Result<_>>()?;
    let bits = |v: &[f64]| v.iter().map(|x| x.to_bits()).collect::<Vec<u64>>();
    let mut results: HashMap<(usize, u64, Vec<u64>), &Vec<Point>> = HashMap::new();
    for ((id, slew, loads), m) in jobs.iter().zip(&measured) {
        results.insert((*id, slew.to_bits(), bits(loads)), m);
    }

    let mut out = Vec::new();
    for (a, arc) in reference.iter().enumerate() {
        let mut tables = Vec::new();
        for (_, e, id, t) in plan.iter().filter(|p| p.0 == a) {
            let (e, id) = (*e, *id);
            let (delay_kind, transition_kind, _) = EDGES[e];
            let rows = |f: fn(&Point) -> f64| -> Vec<Vec<f64>> {
                let mut values = vec![vec![f64::NAN; t.indices[1].len()]; t.indices[0].len()];
                for (i, s) in t.indices[0].iter().enumerate() {
                    let measured = &results[&(id, s.to_bits(), bits(&row_loads(t, sample, i)))];
                    for (j, p) in row_columns(t, sample, i).into_iter().zip(measured.iter()) {
                        values[i][j] = f(p);
                    }
                }
                values
            };
            tables.push((delay_kind.to_string(), Table { template: t.template.clone(), indices: t.indices.clone(), values: rows(|p| p.delay) }));
            tables.push((
                transition_kind.to_string(),
                Table { template: t.template.clone(), indices: t.indices.clone(), values: rows(|p| p.transition) },
            ));
        }
        out.push(TimingArc { tables, ..arc.clone() });
    }
    worst_default(&mut out)?;
    Ok(out)
}

/// The load positions of row `i` (input transition `indices[0][i]`) that `sample` picks.
fn row_columns(grid: &Grid, sample: Sample, i: usize) -> Vec<usize> {
    sample.points(&grid.indices).into_iter().filter(|p| p.0 == i).map(|p| p.1).collect()
}

/// The loads at [`row_columns`].
fn row_loads(grid: &Grid, sample: Sample, i: usize) -> Vec<f64> {
    row_columns(grid, sample, i).into_iter().map(|j| grid.indices[1][j]).collect()
}

/// Whether an arc of type `conditional` refines the default arc of type `default` (the same
/// type, or a combinational arc's edge split off as combinational_rise/fall).
fn refines(default: &str, conditional: &str) -> bool {
    conditional == default || (default == "combinational" && conditional.starts_with("combinational_"))
}

/// Every table of an arc without `when` becomes the point-wise maximum of itself and the tables
/// of the same kind of the arcs with `when` between the same pins (see the module documentation).
pub fn worst_default(arcs: &mut [TimingArc]) -> Result<()> {
    for a in 0..arcs.len() {
        if arcs[a].when.is_some() {
            continue;
        }
        for k in 0..arcs[a].tables.len() {
            let (kind, own) = arcs[a].tables[k].clone();
            let mut values = own.values.clone();
            for b in arcs.iter().filter(|b| b.when.is_some() && b.pin == arcs[a].pin && b.related_pin == arcs[a].related_pin && refines(&arcs[a].timing_type, &b.timing_type)) {
                let Some(t) = b.table(&kind) else { continue };
                if t.indices != own.indices {
                    bail!("{kind} of {} and of {} (when {}) have different indices", arcs[a].label(), b.label(), b.when.as_deref().unwrap_or(""));
                }
                for (row, other) in values.iter_mut().zip(&t.values) {
                    for (v, o) in row.iter_mut().zip(other) {
                        *v = v.max(*o);
                    }
                }
            }
            arcs[a].tables[k].1.values = values;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn arc(timing_type: &str, when: Option<&str>, values: [f64; 2]) -> TimingArc {
        let table = Table { template: "t".into(), indices: vec![vec![5.0], vec![1.0, 2.0]], values: vec![values.to_vec()] };
        TimingArc {
            pin: "GCLK".into(),
            related_pin: "CLK".into(),
            timing_type: timing_type.into(),
            timing_sense: Some("positive_unate".into()),
            when: when.map(String::from),
            tables: vec![("cell_fall".into(), table)],
        }
    }

    #[test]
    fn a_default_arc_takes_the_worst_of_its_conditional_arcs() {
        let mut arcs = vec![
            arc("combinational_fall", Some("ENA"), [3.0, 1.0]),
            arc("combinational_fall", Some("!ENA"), [2.0, 5.0]),
            arc("combinational", None, [2.5, 4.0]),
            arc("rising_edge", Some("D"), [9.0, 9.0]),
        ];
        worst_default(&mut arcs).unwrap();
        assert_eq!(arcs[2].tables[0].1.values, vec![vec![3.0, 5.0]]);
        // conditional arcs keep their own values; another timing type is no refinement
        assert_eq!(arcs[0].tables[0].1.values, vec![vec![3.0, 1.0]]);
        let mut alone = vec![arc("combinational", None, [2.5, 4.0]), arc("rising_edge", Some("D"), [9.0, 9.0])];
        worst_default(&mut alone).unwrap();
        assert_eq!(alone[0].tables[0].1.values, vec![vec![2.5, 4.0]]);
        arcs[1].tables[0].1.indices = vec![vec![5.0], vec![1.0, 3.0]];
        assert!(worst_default(&mut arcs).is_err());
    }
}
