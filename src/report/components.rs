//! reports/leakage-components.md: per-state split of cell leakage into channel, gate and
//! junction/GIDL currents, from ngspice operating points of the whole cell.

use std::fmt::Write;

use crate::cell::leakage::StateLeakage;
use crate::kit::Pvt;

/// One cell at one corner with its states (each carrying components).
pub struct CellComponents {
    pub cell: String,
    pub pvt: Pvt,
    pub vdd: f64,
    pub states: Vec<StateLeakage>,
}

fn share(part: f64, total: f64) -> String {
    format!("{:.0} %", 100.0 * part / total)
}

/// The markdown report.
pub fn render(cells: &[CellComponents], note: &str) -> String {
    let mut s = String::from("# Leakage components per state\n\n");
    s.push_str(
        "Each state of each cell is set up by its switching sequence in an ngspice transient and then solved as a \
settled operating point (decks/cell_tran.sp, decks/cell_op.sp; the same runs as the Liberty). The VDD current is split \
by the mechanism through which it enters the cell at the devices' VDD-connected terminals, from the BSIM-CMG \
operating-point currents of every device: **channel** (subthreshold `ids` of a device with source or drain on VDD), \
**gate** (tunnelling `igs`+`igcs`, `igd`+`igcd` at VDD-side terminals, `igtot` of gates tied to VDD) and \
**junction/GIDL** (`ijsb`+`igisl`, `ijdb`+`igidl` of a source or drain on a different net from its bulk, one of them \
on VDD). Closure = (sum of the three) / measured VDD current − 1: it shows that the split accounts for the whole \
current. Input-pin gate current (drawn from the drivers, not VDD) is listed apart. Shares in the summary are \
over the states with an operating point; a state whose operating point did not converge (sampled at the end of \
the transient hold instead, see src/cell/leakage.rs) has no split.\n\n",
    );
    let _ = writeln!(s, "{note}\n");
    s.push_str("## Summary\n\n| cell | corner | states (with a split) | mean leakage (pW) | channel | gate | junction/GIDL | worst closure |\n|---|---|---|---|---|---|---|---|\n");
    for c in cells {
        // shares over the states that have a split (an operating point)
        let split: Vec<&StateLeakage> = c.states.iter().filter(|st| st.components.is_some()).collect();
        let comp = |f: &dyn Fn(&StateLeakage) -> f64| split.iter().map(|st| f(st)).sum::<f64>();
        let total = comp(&|st| st.i_vdd);
        let mean_leak = c.states.iter().map(|st| st.i_vdd).sum::<f64>() / c.states.len() as f64;
        let ch = comp(&|st| st.components.as_ref().map_or(0.0, |k| k.channel));
        let g = comp(&|st| st.components.as_ref().map_or(0.0, |k| k.gate));
        let j = comp(&|st| st.components.as_ref().map_or(0.0, |k| k.junction));
        let closure = c.states.iter().filter_map(|st| st.components.as_ref().map(|k| k.closure)).fold(0.0, |w: f64, x| if x.abs() > w.abs() { x } else { w });
        let _ = writeln!(
            s,
            "| {} | {} | {} ({} split) | {:.1} | {} | {} | {} | {:+.2} % |",
            c.cell,
            c.pvt.name(),
            c.states.len(),
            split.len(),
            1e12 * mean_leak * c.vdd,
            share(ch, total),
            share(g, total),
            share(j, total),
            100.0 * closure
        );
    }
    for c in cells {
        let _ = writeln!(
            s,
            "\n## {} at {} ({} V)\n\n| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |\n|---|---|---|---|---|---|---|",
            c.cell,
            c.pvt.name(),
            c.vdd
        );
        for st in &c.states {
            let inputs: f64 = st.i_inputs.iter().map(|i| i.abs()).sum();
            let Some(k) = &st.components else {
                let _ = writeln!(
                    s,
                    "| `{}` | {:.2} | — | — | — | no operating point: sampled at the end of the transient hold, no split | {:.3} |",
                    st.label,
                    1e12 * st.power,
                    1e12 * inputs
                );
                continue;
            };
            let _ = writeln!(
                s,
                "| `{}` | {:.2} | {} | {} | {} | {:+.2} % | {:.3} |",
                st.label,
                1e12 * st.power,
                share(k.channel, st.i_vdd),
                share(k.gate, st.i_vdd),
                share(k.junction, st.i_vdd),
                100.0 * k.closure,
                1e12 * inputs
            );
        }
    }
    s
}
