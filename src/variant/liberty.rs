//! Liberty for the variants: one library per flavour and corner holding every variant cell,
//! with the kit cell's pins, functions and storage group (the sleepy keeper's SLEEP added as a
//! signal input pin: 0 = active, 1 = sleep), one leakage_power group per state and mode (the
//! `when` names SLEEP), and pin capacitances.
//!
//! Capacitance: the variants exist only as schematics, so a pin's value is the original's
//! measured on the kit's extracted netlist plus the difference the transform makes on the
//! schematic (variant CDL minus original CDL, both measured by the same charge-integration
//! deck); SLEEP has no original and gets its schematic value.

use anyhow::{Context, Result};

use super::{CellVariants, Measured};
use crate::cell::catalogue::CellInfo;
use crate::cell::library::{KitLibrary, library_name};
use crate::cell::pin_cap::{farads_per_unit, measure_pins_in, pin_capacitances, Edges, PinCap};
use crate::kit::Kit;
use crate::liberty::writer::{cell_group, library_group, PinCapacitance, StateValue};
use crate::liberty::{write_group, Group};
use crate::netlist::Netlist;
use crate::spice::Cache;
use super::transform::SLEEP_PIN;

/// `jleak_VARIANTS_RVT_SS_125C`.
pub fn variants_library_name(r: &CellVariants) -> String {
    library_name(r.flavour, r.pvt).replace("jleak_SEQ_", "jleak_VARIANTS_")
}

fn schematic_caps(kit: &Kit, cache: &Cache, cell: &CellInfo, r: &CellVariants) -> Result<Vec<PinCap>> {
    let netlist = Netlist { file: format!("{} (derived schematic)", cell.name), subckts: vec![cell.subckt()] };
    Ok(measure_pins_in(kit, cache, &netlist, cell, r.pvt.corner, r.vdd, r.pvt.temp, Edges::Measured)?.iter().map(|m| m.pin_cap()).collect())
}

/// Pin capacitances of a variant (see the module documentation), F.
pub fn variant_caps(kit: &Kit, cache: &Cache, original: &CellInfo, variant: &CellInfo, r: &CellVariants) -> Result<Vec<PinCap>> {
    let extracted = pin_capacitances(kit, cache, original, r.pvt.corner, r.vdd, r.pvt.temp)?;
    let orig_sch = schematic_caps(kit, cache, original, r)?;
    let var_sch = schematic_caps(kit, cache, variant, r)?;
    var_sch
        .into_iter()
        .map(|v| {
            let base = extracted.iter().zip(&orig_sch).find(|(e, _)| e.pin == v.pin);
            Ok(match base {
                Some((e, o)) => {
                    let (rise, fall) = (e.rise + v.rise - o.rise, e.fall + v.fall - o.fall);
                    PinCap { pin: v.pin, rise, fall, cap: (rise + fall) / 2.0 }
                }
                None if v.pin == SLEEP_PIN => v,
                None => anyhow::bail!("{}: pin {} has no original capacitance", variant.name, v.pin),
            })
        })
        .collect()
}

/// The attributes of the SLEEP pin, taken from the kit cell's first input pin.
const SLEEP_ATTRIBUTES: [&str; 3] = ["direction", "related_ground_pin", "related_power_pin"];

/// The kit cell group of `original` renamed to the variant, with SLEEP added when the variant has it.
fn variant_kit_group(kit_lib: &KitLibrary, original: &CellInfo, variant: &CellInfo) -> Result<Group> {
    let mut g = kit_lib
        .tree
        .groups_of("cell")
        .find(|g| g.names.first() == Some(&original.name))
        .with_context(|| format!("cell {} is missing from kit Liberty {}", original.name, kit_lib.path.display()))?
        .clone();
    g.names = vec![variant.name.clone()];
    if variant.pins.iter().any(|p| p.name == SLEEP_PIN) {
        // a plain input: direction and related rails of the kit's first input pin, none of its
        // roles (an ICG's inputs are its clock, enable and test pins)
        let input = g
            .groups_of("pin")
            .find(|p| p.simple("direction").is_some_and(|(v, _)| v.text == "input"))
            .context("kit cell without an input pin")?;
        let mut sleep = Group::new("pin", &[SLEEP_PIN]);
        sleep.attributes = input.attributes.iter().filter(|a| SLEEP_ATTRIBUTES.contains(&a.name.as_str())).cloned().collect();
        g.groups.push(sleep);
    }
    Ok(g)
}

/// The Liberty cell group of one measured variant.
pub fn variant_cell_group(kit_lib: &KitLibrary, original: &CellInfo, variant: &CellInfo, m: &Measured, caps: &[PinCap]) -> Result<Group> {
    let header = &kit_lib.typed.header;
    let unit = header.leakage_power_unit.as_ref().context("kit Liberty without leakage_power_unit")?;
    let farads = farads_per_unit(header.capacitive_load_unit.as_ref().context("kit Liberty without capacitive_load_unit")?)?;
    let mut states: Vec<StateValue> = m.active.iter().map(|s| StateValue { when: s.when.clone(), value: s.power / unit.watts }).collect();
    states.extend(m.sleep.iter().map(|s| StateValue { when: s.when.clone(), value: s.power / unit.watts }));
    let caps: Vec<PinCapacitance> = caps.iter().map(|c| PinCapacitance { pin: c.pin.clone(), rise: c.rise / farads, fall: c.fall / farads }).collect();
    let power = original.kit_cell.pg_pin_of("primary_power")?;
    cell_group(&variant_kit_group(kit_lib, original, variant)?, &power, &states, &caps)
}

/// One library text from the cell groups of one flavour and corner.
pub fn library_text(kit_lib: &KitLibrary, r: &CellVariants, cells: Vec<Group>) -> Result<String> {
    let comment = format!(
        "jleak: stack-forcing variants (split footer, sleepy keeper) derived from the kit schematics; leakage from the project's own ngspice runs ({} {} V {} C); SLEEP: 0 active, 1 sleep",
        r.pvt.corner, r.vdd, r.pvt.temp
    );
    let mut lib = library_group(&kit_lib.tree, &variants_library_name(r), r.vdd, r.pvt.temp, &comment)?;
    lib.groups.extend(cells);
    Ok(write_group(&lib))
}
