//! The kit's inverter as a reference for the kit comparison: its leakage is one off device's
//! (no stored state, no stack to settle), so its ratio to the kit's own INVBUF table tells how
//! much of the sequential cells' offset from the kit lies in the device model alone.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::kit::{corner_vdd, Flavour, Kit, Pvt};
use crate::liberty::{read_liberty, Expr};
use crate::netlist::{read_cdl, to_ngspice_subckt};
use crate::spice::deck::num;
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Deck, Failure, Ladder, Limits, WrTable};

/// The reference cell, by kit base name, and the kit Liberty group that holds it.
pub const REFERENCE_CELL: &str = "INVx1";
const KIT_GROUP: &str = "INVBUF";

/// Newton settings, tightest first (as for the stacks: fA abstol needs gmin 1e-18 S).
const SOLVER_OPTIONS: [&str; 2] = ["gmin=1e-18 abstol=1e-16 reltol=1e-6", "gmin=1e-18 abstol=1e-15 reltol=1e-4"];
/// The count limits of the inverter's operating point: the cells' state operating points' (fA
/// tolerances, no transient op; reports/robustness.md).
const LIMITS: Limits = crate::cell::leakage::OP_LIMITS;

/// One input state of the inverter at one corner.
#[derive(Clone, Debug, Serialize)]
pub struct InverterLeakage {
    pub flavour: Flavour,
    pub pvt: Pvt,
    pub input_high: bool,
    /// Liberty `when` of the kit's matching leakage_power group.
    pub when: String,
    /// Our leakage power from VDD, W.
    pub ours: f64,
    /// The kit's value for the same state, W.
    pub kit: f64,
}

impl InverterLeakage {
    pub fn error(&self) -> f64 {
        self.ours / self.kit - 1.0
    }
}

/// Our and the kit's leakage of the inverter in both input states at `pvt`.
pub fn inverter_vs_kit(kit: &Kit, cache: &Cache, flavour: Flavour, pvt: Pvt) -> Result<Vec<InverterLeakage>> {
    let name = format!("{REFERENCE_CELL}{}", flavour.cell_suffix());
    let lib_path = kit.liberty(KIT_GROUP, flavour, pvt.corner)?;
    let lib = read_liberty(&lib_path)?;
    let cell = lib.cell(&name).with_context(|| format!("{name} missing from {}", lib_path.display()))?;
    let power = cell.pg_pin_of("primary_power")?;
    let ground = cell.pg_pin_of("primary_ground")?;
    let unit = lib.header.leakage_power_unit.as_ref().context("kit Liberty without leakage_power_unit")?.watts;
    let input = cell.pins.iter().find(|p| p.direction == Some(crate::liberty::Direction::Input)).context("inverter without input")?;
    let output = cell.pins.iter().find(|p| p.direction == Some(crate::liberty::Direction::Output)).context("inverter without output")?;

    let cdl = read_cdl(kit.cdl(flavour)?)?;
    let sub = cdl.require(&name)?;
    let ports = |k: usize| -> Result<String> {
        sub.ports
            .iter()
            .map(|p| match p {
                p if p.eq_ignore_ascii_case(&input.name) => Ok(format!("in{k}")),
                p if p.eq_ignore_ascii_case(&output.name) => Ok(format!("out{k}")),
                p if p.eq_ignore_ascii_case(&power) => Ok(format!("vdd{k}")),
                p if p.eq_ignore_ascii_case(&ground) => Ok("vssrail".into()),
                other => bail!("{name}: CDL port {other} is no Liberty pin"),
            })
            .collect::<Result<Vec<_>>>()
            .map(|v| format!("{} {name}", v.join(" ")))
    };
    let vdd = corner_vdd(kit, pvt.corner)?;
    let card = kit.model_card(pvt.corner)?;
    let label = format!("{name} at {} {} V", pvt.name(), num(vdd));
    let ladder = Ladder::new(format!("{label}: decks/inverter_op.sp gave no valid operating point"), CHECKS_AND_SIMULATOR);
    let got = ladder.climb(SOLVER_OPTIONS, |o| o.to_string(), |&options| {
        let deck = Deck::new(
            "inverter_op.sp",
            &[
                ("title", label.clone()),
                ("model_card", card.display().to_string()),
                ("solver_options", options.to_string()),
                ("cell_subckt", to_ngspice_subckt(sub)),
                ("v_low", num(-vdd)),
                ("ports0", ports(0)?),
                ("ports1", ports(1)?),
                ("temp", num(pvt.temp)),
            ],
            LIMITS,
        )?
        .label(label.clone())
        .model(&card, &kit.osdi()?)
        .output("op.txt");
        let out = cache.run(&deck)?;
        let table = WrTable::parse(out.file("op.txt")?)?;
        let row = table.rows.first().context("operating point wrote no row")?;
        let get = |v: &str| table.col(v).map(|c| row[c]);
        let mut out = Vec::new();
        for (k, input_high) in [(0, false), (1, true)] {
            // output above VSS must be the inverse of the input, and the supply current positive
            let v_out = get(&format!("v(out{k})"))? + vdd;
            let i_vdd = get(&format!("i(VDD{k})"))?;
            if (v_out > 0.5 * vdd) == input_high || i_vdd.is_nan() || i_vdd <= 0.0 {
                return Err(Failure::rejected(format!("input {}: output {v_out} V above VSS, VDD current {i_vdd:e} A", u8::from(input_high))));
            }
            let value = |n: &str| match n {
                n if n == input.name => Some(input_high),
                n if n == output.name => Some(!input_high),
                _ => None,
            };
            let group = cell
                .leakage_power
                .iter()
                .filter(|l| l.related_pg_pin.as_deref() == Some(power.as_str()))
                .find(|l| l.when.as_deref().and_then(|w| Expr::parse(w).ok()).is_some_and(|w| w.eval(&value) == Some(true)))
                .with_context(|| format!("{name}: no kit leakage_power for input {}", u8::from(input_high)))?;
            out.push(InverterLeakage {
                flavour,
                pvt,
                input_high,
                when: group.when.clone().unwrap_or_default(),
                ours: i_vdd * vdd,
                kit: group.value * unit,
            });
        }
        Ok(out)
    });
    Ok(got?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Corner;

    /// The kit's inverter at TT 25 C: both states within a factor of two of the kit's table
    /// (measured: -23 % with the pmos off, -34 % with the nmos off), and both below it, as every
    /// sequential state is (reports/liberty.md).
    #[test]
    fn inverter_tracks_the_kit_at_tt() {
        let kit = Kit::from_env().unwrap();
        let cache = Cache::from_env().unwrap();
        let r = inverter_vs_kit(&kit, &cache, Flavour::R, Pvt { corner: Corner::TT, temp: 25.0 }).unwrap();
        assert_eq!(r.len(), 2);
        for s in &r {
            assert!((0.5..1.0).contains(&(s.ours / s.kit)), "{s:?}");
        }
    }
}
