//! Planted timing faults: edits of a written library (one arc's tables or sense) or of the
//! extracted netlist the timing is replayed on, each of which the timing validator must catch
//! as values out of tolerance on the right arc. The netlist edit itself
//! ([`double_length`](crate::validate::faults::double_length)) is shared with the leakage faults.

use anyhow::{bail, Context, Result};

use crate::liberty::{parse_group_tree, write_group, AttributeValue, Group, Value};
use crate::netlist::{Device, Netlist};
use crate::timing::{Table, TimingArc};

fn text(g: &Group, name: &str) -> Option<String> {
    g.simple(name).map(|(v, _)| v.text.clone())
}

/// Whether a timing group is the one `arc` was read from.
fn is_arc(g: &Group, arc: &TimingArc) -> bool {
    g.kind == "timing"
        && text(g, "related_pin").as_deref() == Some(arc.related_pin.as_str())
        && text(g, "timing_type").unwrap_or_else(|| "combinational".into()) == arc.timing_type
        && text(g, "when") == arc.when
}

/// Applies `edit` to the one timing group of `cell` that holds `arc`; the library text after.
fn edit_arc(text_in: &str, file: &str, cell: &str, arc: &TimingArc, edit: &mut dyn FnMut(&mut Group) -> Result<()>) -> Result<String> {
    let mut tree = parse_group_tree(text_in, file)?;
    let c = tree
        .groups
        .iter_mut()
        .find(|g| g.kind == "cell" && g.names.first().map(String::as_str) == Some(cell))
        .with_context(|| format!("no cell {cell}"))?;
    let pin = c
        .groups
        .iter_mut()
        .find(|g| g.kind == "pin" && g.names.first() == Some(&arc.pin))
        .with_context(|| format!("cell {cell}: no pin {}", arc.pin))?;
    let mut hits = pin.groups.iter_mut().filter(|g| is_arc(g, arc)).collect::<Vec<_>>();
    let [g] = hits.as_mut_slice() else { bail!("cell {cell}: {} timing groups match arc {}", hits.len(), arc.label()) };
    edit(g)?;
    Ok(write_group(&tree))
}

/// The library text with `arc`'s cell_rise and cell_fall tables swapped.
pub fn swap_rise_fall(text: &str, file: &str, cell: &str, arc: &TimingArc) -> Result<String> {
    edit_arc(text, file, cell, arc, &mut |g| {
        let mut n = 0;
        for t in g.groups.iter_mut() {
            match t.kind.as_str() {
                "cell_rise" => t.kind = "cell_fall".into(),
                "cell_fall" => t.kind = "cell_rise".into(),
                _ => continue,
            }
            n += 1;
        }
        if n != 2 {
            bail!("arc {} has {n} of cell_rise and cell_fall", arc.label());
        }
        Ok(())
    })
}

/// The library text with every value of `arc`'s `kind` table times `factor` (1000: a table
/// written in fs under a ps time_unit).
pub fn scale_table(text: &str, file: &str, cell: &str, arc: &TimingArc, kind: &str, factor: f64) -> Result<String> {
    edit_arc(text, file, cell, arc, &mut |g| {
        let t = g.groups.iter_mut().find(|t| t.kind == kind).with_context(|| format!("arc {} has no {kind}", arc.label()))?;
        let mut table = Table::from_group(t, kind)?;
        table.values.iter_mut().flatten().for_each(|v| *v *= factor);
        *t = table.group(kind);
        Ok(())
    })
}

/// The library text with `arc`'s timing_sense set to `sense`.
pub fn set_sense(text: &str, file: &str, cell: &str, arc: &TimingArc, sense: &str) -> Result<String> {
    edit_arc(text, file, cell, arc, &mut |g| {
        let a = g
            .attributes
            .iter_mut()
            .find(|a| a.name == "timing_sense")
            .with_context(|| format!("arc {} has no timing_sense", arc.label()))?;
        a.value = AttributeValue::Simple(Value { text: sense.into(), quoted: false });
        Ok(())
    })
}

/// The opposite unate sense.
pub fn flipped(sense: &str) -> Result<&'static str> {
    match sense {
        "positive_unate" => Ok("negative_unate"),
        "negative_unate" => Ok("positive_unate"),
        other => bail!("timing_sense {other} has no opposite"),
    }
}

/// The devices of an extracted cell whose drain or source is on output `pin`'s net (the nodes
/// of the parasitic subckt instance wired to the port, other ports such as the rails left
/// out), `nmos` or pmos, most fins first.
pub fn output_drivers(netlist: &Netlist, cell: &str, pin: &str, nmos: bool) -> Result<Vec<Device>> {
    let sub = netlist.require(cell)?;
    let net: Vec<String> = sub
        .instances
        .iter()
        .filter(|x| x.nodes.iter().any(|n| n.eq_ignore_ascii_case(pin)))
        .flat_map(|x| x.nodes.iter().cloned())
        .filter(|n| !sub.ports.iter().any(|p| p.eq_ignore_ascii_case(n)))
        .chain([pin.to_string()])
        .collect();
    let on_net = |n: &str| net.iter().any(|m| m.eq_ignore_ascii_case(n));
    let mut out: Vec<Device> = sub
        .devices
        .iter()
        .filter(|d| d.model.to_ascii_lowercase().starts_with(if nmos { "nmos" } else { "pmos" }) && (on_net(&d.drain) || on_net(&d.source)))
        .cloned()
        .collect();
    out.sort_by_key(|d| std::cmp::Reverse(d.nfin));
    if out.is_empty() {
        bail!("cell {cell}: no {} device on the net of {pin}", if nmos { "nmos" } else { "pmos" });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::kit_arcs;

    const LIB: &str = "library (x) {\n  cell (A) {\n    pin (Q) {\n      timing () {\n        related_pin : \"D\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (t) {\n          index_1 (\"1, 2\");\n          values (\"1, 2\");\n        }\n        cell_fall (t) {\n          index_1 (\"1, 2\");\n          values (\"3, 4\");\n        }\n      }\n    }\n  }\n}\n";

    fn arc(text: &str) -> TimingArc {
        kit_arcs(&parse_group_tree(text, "t").unwrap().groups[0]).unwrap().remove(0)
    }

    #[test]
    fn arc_edits() {
        let a = arc(LIB);
        let s = arc(&swap_rise_fall(LIB, "t", "A", &a).unwrap());
        assert_eq!(s.table("cell_rise").unwrap().values, vec![vec![3.0, 4.0]]);
        let k = arc(&scale_table(LIB, "t", "A", &a, "cell_fall", 1000.0).unwrap());
        assert_eq!(k.table("cell_fall").unwrap().values, vec![vec![3000.0, 4000.0]]);
        let f = arc(&set_sense(LIB, "t", "A", &a, flipped("positive_unate").unwrap()).unwrap());
        assert_eq!(f.timing_sense.as_deref(), Some("negative_unate"));
        assert!(swap_rise_fall(LIB, "t", "B", &a).is_err());
    }

    #[test]
    fn drivers_of_the_output_net() {
        let n = crate::netlist::parse_extracted(
            ".subckt C VSS VDD A Y\nM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1\nM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1\nM2 N_M2_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=2\nx_PM_C%Y vss Y N_M0_d N_M1_d PM_C%Y\n.ends\n.subckt PM_C%Y VSS 1 2 3\nc1 1 VSS 1e-18\nr1 1 2 1\nr2 1 3 1\n.ends\n",
            "t",
        )
        .unwrap();
        let d = output_drivers(&n, "C", "Y", true).unwrap();
        assert_eq!(d.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["M0"]);
        assert_eq!(output_drivers(&n, "C", "Y", false).unwrap()[0].name, "M1");
    }
}
