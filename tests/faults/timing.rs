//! Planted timing faults for the tests: edits of a copy of a written library (one arc's tables
//! or sense) or of the extracted netlist the timing is replayed on, each of which the timing
//! validator must catch as values out of tolerance on the right arc. The netlist edit itself
//! ([`double_length`](super::leakage::double_length)) is shared with the leakage faults.
#![allow(dead_code)]

use anyhow::{bail, Context, Result};

use jleak::liberty::{parse_group_tree, write_group, AttributeValue, Group, Value};
use jleak::netlist::{Device, Netlist};
use jleak::timing::{Table, TimingArc};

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
