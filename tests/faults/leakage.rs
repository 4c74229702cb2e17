//! Planted leakage faults for the tests: edits of a copy of a written library or of the netlist
//! it is written from, each of which the validator must catch as values out of tolerance on the
//! right cell and states. Test code only: the product holds no fault.
#![allow(dead_code)]

use anyhow::{bail, Context, Result};

use rayon::prelude::*;

use jleak::cell::catalogue::CellInfo;
use jleak::cell::leakage::{state_leakage, LeakageJob};
use jleak::kit::{Corner, Flavour, Kit};
use jleak::spice::Cache;
use jleak::liberty::{parse_group_tree, write_group, AttributeValue, Group, Library, Value};
use jleak::netlist::Device;

fn cell_group<'a>(tree: &'a mut Group, cell: &str) -> Result<&'a mut Group> {
    tree.groups
        .iter_mut()
        .find(|g| g.kind == "cell" && g.names.first().map(String::as_str) == Some(cell))
        .with_context(|| format!("no cell {cell} in the library"))
}

fn simple_mut<'a>(g: &'a mut Group, name: &str) -> Option<&'a mut Value> {
    g.attributes.iter_mut().rev().find_map(|a| match &mut a.value {
        AttributeValue::Simple(v) if a.name == name => Some(v),
        _ => None,
    })
}

/// The two `when`s of `cell` with the largest and the smallest leakage value (the pair whose
/// swap moves both values furthest), and their values.
pub fn extreme_pair(lib: &Library, cell: &str) -> Result<((String, f64), (String, f64))> {
    let c = lib.cell(cell).with_context(|| format!("no cell {cell}"))?;
    let with_when: Vec<(String, f64)> = c.leakage_power.iter().filter_map(|l| l.when.clone().map(|w| (w, l.value))).collect();
    let hi = with_when.iter().max_by(|a, b| a.1.total_cmp(&b.1)).context("no leakage_power groups")?.clone();
    let lo = with_when.iter().min_by(|a, b| a.1.total_cmp(&b.1)).context("no leakage_power groups")?.clone();
    Ok((hi, lo))
}

/// The library text with the `when` strings of two leakage_power groups of `cell` swapped.
pub fn swap_whens(text: &str, file: &str, cell: &str, a: &str, b: &str) -> Result<String> {
    let mut tree = parse_group_tree(text, file)?;
    let c = cell_group(&mut tree, cell)?;
    let mut hits = 0;
    for g in c.groups.iter_mut().filter(|g| g.kind == "leakage_power") {
        if let Some(w) = simple_mut(g, "when") {
            if w.text == a {
                w.text = b.to_string();
                hits += 1;
            } else if w.text == b {
                w.text = a.to_string();
                hits += 1;
            }
        }
    }
    if hits != 2 {
        bail!("cell {cell}: {hits} groups with when {a} or {b}, expected 2");
    }
    Ok(write_group(&tree))
}

/// The library text with `leakage_power_unit` a thousand times larger (`1pW` → `1nW`): every
/// value then claims 1000 times the power.
pub fn unit_times_1000(text: &str, file: &str) -> Result<String> {
    const PREFIXES: [&str; 6] = ["f", "p", "n", "u", "m", ""];
    let mut tree = parse_group_tree(text, file)?;
    let v = simple_mut(&mut tree, "leakage_power_unit").context("no leakage_power_unit")?;
    let number: String = v.text.chars().take_while(|c| c.is_ascii_digit()).collect();
    let prefix = v.text[number.len()..].strip_suffix('W').with_context(|| format!("unit {} is not in watts", v.text))?.to_string();
    let k = PREFIXES.iter().position(|p| *p == prefix).with_context(|| format!("unit prefix '{prefix}'"))?;
    let next = PREFIXES.get(k + 1).with_context(|| format!("no prefix above {}W", v.text))?;
    v.text = format!("{number}{next}W");
    Ok(write_group(&tree))
}

/// Lines of `.SUBCKT cell` ... `.ENDS` in a CDL or extracted text (either case), as (first, end) line indices.
fn subckt_lines(lines: &[&str], cell: &str) -> Result<(usize, usize)> {
    let start = lines
        .iter()
        .position(|l| {
            let t: Vec<&str> = l.split_whitespace().take(2).collect();
            t.len() == 2 && t[0].eq_ignore_ascii_case(".SUBCKT") && t[1] == cell
        })
        .with_context(|| format!("no .SUBCKT {cell}"))?;
    let end = start + lines[start..].iter().position(|l| l.trim_start().to_ascii_uppercase().starts_with(".ENDS")).context("no .ENDS")?;
    Ok((start, end))
}

/// Rewrites the device lines of `cell` with `edit` (device name, tokens); other text unchanged.
fn edit_devices(text: &str, cell: &str, edit: &mut dyn FnMut(&str, &mut Vec<String>) -> bool) -> Result<(String, usize)> {
    let lines: Vec<&str> = text.lines().collect();
    let (start, end) = subckt_lines(&lines, cell)?;
    let mut changed = 0;
    let out: Vec<String> = lines
        .iter()
        .enumerate()
        .map(|(i, l)| {
            let mut tokens: Vec<String> = l.split_whitespace().map(str::to_string).collect();
            if i > start && i < end && tokens.first().is_some_and(|t| t.starts_with(['M', 'm'])) {
                let name = tokens[0].clone();
                if edit(&name, &mut tokens) {
                    changed += 1;
                    return tokens.join(" ");
                }
            }
            l.to_string()
        })
        .collect();
    Ok((out.join("\n") + "\n", changed))
}

/// The CDL text with the gate length of `device` in `cell` doubled.
pub fn double_length(text: &str, cell: &str, device: &Device) -> Result<String> {
    let (out, n) = edit_devices(text, cell, &mut |name, tokens| {
        if name != device.name {
            return false;
        }
        for t in tokens.iter_mut() {
            if t.to_ascii_lowercase().starts_with("l=") {
                *t = format!("l={:e}", 2.0 * device.l);
            }
        }
        true
    })?;
    if n != 1 {
        bail!("cell {cell}: {n} devices named {}", device.name);
    }
    Ok(out)
}

/// The CDL text with every device of `cell` bound to the models of another flavour
/// (`nmos_rvt` → `nmos_slvt`).
pub fn rebind_models(text: &str, cell: &str, from: Flavour, to: Flavour) -> Result<String> {
    let (old, new) = (format!("_{}", from.model_suffix()), format!("_{}", to.model_suffix()));
    let (out, n) = edit_devices(text, cell, &mut |_, tokens| {
        let Some(model) = tokens.get_mut(5) else { return false };
        if !model.to_ascii_lowercase().ends_with(&old) {
            return false;
        }
        *model = format!("{}{new}", &model[..model.len() - old.len()]);
        true
    })?;
    if n == 0 {
        bail!("cell {cell}: no device with a {old} model");
    }
    Ok(out)
}

/// The other devices whose channel joins the same two nets as `device`'s (none: the device
/// alone carries any leakage path through that channel).
pub fn parallel_devices<'a>(cell: &'a CellInfo, device: &Device) -> Vec<&'a Device> {
    let ends = |d: &Device| {
        let mut e = [d.source.to_ascii_lowercase(), d.drain.to_ascii_lowercase()];
        e.sort();
        e
    };
    cell.devices.iter().filter(|d| d.name != device.name && ends(d) == ends(device)).collect()
}

/// How doubling one device's gate length changes each state's leakage, measured with the
/// project's leakage set-up (`cell::leakage`) on copies of the cell.
#[derive(Clone, Debug)]
pub struct LengthSensitivity {
    pub device: Device,
    /// (when, faulted / unfaulted leakage) per state.
    pub ratios: Vec<(String, f64)>,
}

impl LengthSensitivity {
    /// The largest relative change over the states.
    pub fn largest_change(&self) -> f64 {
        self.ratios.iter().map(|(_, r)| (r - 1.0).abs()).fold(0.0, f64::max)
    }
}

/// [`LengthSensitivity`] of every device of `cell` at `corner`, `vdd`, `temp`, most sensitive
/// first (one leakage run of the cell per device, in parallel).
pub fn length_sensitivities(kit: &Kit, cache: &Cache, cell: &CellInfo, corner: Corner, vdd: f64, temp: f64) -> Result<Vec<LengthSensitivity>> {
    let leak = |c: &CellInfo| state_leakage(cache, &LeakageJob { kit, cell: c, corner, vdd, temp });
    let base = leak(cell)?;
    let mut out = cell
        .devices
        .par_iter()
        .enumerate()
        .map(|(k, d)| {
            let mut faulted = cell.clone();
            faulted.devices[k].l *= 2.0;
            let states = leak(&faulted)?;
            let ratios = base.iter().zip(&states).map(|(b, f)| (b.when.clone(), f.power / b.power)).collect();
            Ok(LengthSensitivity { device: d.clone(), ratios })
        })
        .collect::<Result<Vec<_>>>()?;
    out.sort_by(|a, b| b.largest_change().total_cmp(&a.largest_change()));
    Ok(out)
}
