//! reports/leakage-components.md: per-state split of cell leakage into channel, junction/GIDL
//! and gate currents, from the measured terminal currents of every device (src/cell/components.rs).

use std::fmt::Write;

use crate::cell::leakage::{SettledBy, StateLeakage};
use crate::kit::Pvt;

/// One cell at one corner: its states with components (from the probe deck) and the same
/// states as the Liberty has them (operating point without probe sources).
pub struct CellComponents {
    pub cell: String,
    pub pvt: Pvt,
    pub vdd: f64,
    pub states: Vec<StateLeakage>,
    pub reference: Vec<StateLeakage>,
}

impl CellComponents {
    /// VDD current of state `label` in the reference run, if it came from an operating point.
    fn reference_op(&self, label: &str) -> Option<f64> {
        self.reference.iter().find(|r| r.label == label && r.settled_by == SettledBy::OperatingPoint).map(|r| r.i_vdd)
    }

    /// Worst relative difference of the probe deck's VDD current from the reference operating point.
    fn worst_probe_offset(&self) -> Option<f64> {
        self.states
            .iter()
            .filter(|st| st.components.is_some())
            .filter_map(|st| self.reference_op(&st.label).map(|r| st.i_vdd / r - 1.0))
            .fold(None, |w: Option<f64>, x| Some(w.map_or(x, |w| if x.abs() > w.abs() { x } else { w })))
    }
}

fn share(part: f64, total: f64) -> String {
    format!("{:.1} %", 100.0 * part / total)
}

fn signed_pct(x: Option<f64>) -> String {
    x.map_or("—".into(), |x| format!("{:+.2} %", 100.0 * x))
}

const METHOD: &str = "Each state of each cell is set up by its switching sequence in an ngspice transient (decks/cell_tran.sp, the \
same runs as the Liberty) and then solved as a settled operating point in the probe deck (decks/cell_probe.sp): the \
operating point of decks/cell_op.sp with a 0 V source in series with every drain, gate, source and bulk of every \
device, so each device's four terminal currents are measured. The VDD current is split by following the current \
through the cell (src/cell/components.rs): what enters at the VDD pin is channel current until it crosses a bulk \
terminal (then **junction/GIDL**: drain/source-to-bulk current, which on this model card is all GIDL; the junction \
diode currents are zero) or a gate terminal (then **gate** tunnelling); every net and every device mixes what flows \
into it in proportion. What leaves at the VSS pin (or into an input driver) then carries the VDD current split by \
the mechanism that let it through. So the GIDL current of an off nmos below an on pmos counts as junction/GIDL, not as \
the pmos's channel current. **Closure** = (channel + junction/GIDL + gate) / VDD current − 1, from measured currents \
only: it is Kirchhoff's law over all probe sources, not zero by construction. **Probe vs op**: the probe deck's VDD \
current against the operating point without probes that the Liberty uses (the probe deck converges only at abstol \
1 pA where the Liberty's op uses 1 fA; this column shows what that costs). Input-pin current (gate current drawn \
from or sunk by the input drivers) is listed apart; it is not VDD current. A state with no probe operating point \
(SDFHx2 R at FF −40 C, state CLK=1 D=1 SE=0 SI=0 QN=0: every operating point ends in NaN) is sampled at the settled end \
of a transient hold of that state alone with the same probe sources (decks/cell_tran.sp with the probe subckt), and \
split from the time averages (meas AVG) of the same terminal currents over the hold's last half, as the Liberty \
samples such states; its probe vs op reads \"hold\" (there is no operating point to compare with).";

/// Summed (channel, junction, gate, total) VDD current over the states of `c` with a split.
fn totals(c: &CellComponents) -> (f64, f64, f64, f64) {
    c.states.iter().filter_map(|st| st.components.as_ref().map(|k| (k, st.i_vdd))).fold((0.0, 0.0, 0.0, 0.0), |a, (k, i)| {
        (a.0 + k.channel, a.1 + k.junction, a.2 + k.gate, a.3 + i)
    })
}

/// What the numbers say, per corner: the range over cells of each component's share, and
/// which knob the dominant component answers to.
fn reading(cells: &[CellComponents]) -> String {
    let mut corners: Vec<Pvt> = Vec::new();
    for c in cells {
        if !corners.contains(&c.pvt) {
            corners.push(c.pvt);
        }
    }
    let mut s = String::new();
    for pvt in corners {
        let here: Vec<(f64, f64, f64)> = cells
            .iter()
            .filter(|c| c.pvt == pvt)
            .map(totals)
            .filter(|t| t.3 > 0.0)
            .map(|(ch, j, g, t)| (ch / t, j / t, g / t))
            .collect();
        if here.is_empty() {
            continue;
        }
        let range = |f: fn(&(f64, f64, f64)) -> f64| {
            let (lo, hi) = here.iter().map(f).fold((f64::MAX, f64::MIN), |(l, h), x| (l.min(x), h.max(x)));
            format!("{:.1}–{:.1} %", 100.0 * lo, 100.0 * hi)
        };
        let channel_min = here.iter().map(|t| t.0).fold(f64::MAX, f64::min);
        let junction_min = here.iter().map(|t| t.1).fold(f64::MAX, f64::min);
        let verdict = if channel_min > 0.9 {
            "the leakage is subthreshold channel current: stacking (the off-stack factor) and a higher-Vt flavour act on all of it"
        } else if junction_min > 0.5 {
            "most of the leakage is drain-to-bulk GIDL of off devices, which stacking does not reduce (each off device's \
drain still sees the full supply to its bulk); per fin it is nearly the same in every flavour and at every temperature \
(reports/device-fit.md, components table), so Vt choice does not move it either"
        } else {
            "channel and junction/GIDL share the leakage: stacking and Vt choice act on the channel part only"
        };
        let _ = writeln!(
            s,
            "- **{}** ({} cells): channel {}, junction/GIDL {}, gate {} of the VDD current. So {verdict}.",
            pvt.name(),
            here.len(),
            range(|t| t.0),
            range(|t| t.1),
            range(|t| t.2)
        );
    }
    s
}

/// The markdown report.
pub fn render(cells: &[CellComponents], note: &str) -> String {
    let mut s = String::from("# Leakage components per state\n\n");
    let _ = writeln!(s, "{METHOD}\n\n{note}\n");
    let _ = writeln!(s, "## Reading\n\n{}", reading(cells));
    s.push_str(
        "## Summary\n\nShares are of the summed VDD current of the states with a split.\n\n\
| cell | corner | states (with a split) | mean leakage (pW) | channel | junction/GIDL | gate | worst closure | worst probe vs op |\n\
|---|---|---|---|---|---|---|---|---|\n",
    );
    for c in cells {
        let split: Vec<&StateLeakage> = c.states.iter().filter(|st| st.components.is_some()).collect();
        let comp = |f: &dyn Fn(&StateLeakage) -> f64| split.iter().map(|st| f(st)).sum::<f64>();
        let total = comp(&|st| st.i_vdd);
        let mean_leak = c.states.iter().map(|st| st.i_vdd).sum::<f64>() / c.states.len() as f64;
        let part = |f: fn(&crate::cell::components::SupplyComponents) -> f64| comp(&|st| st.components.as_ref().map_or(0.0, f));
        let closure = split.iter().filter_map(|st| st.components.as_ref().map(|k| k.closure)).fold(0.0, |w: f64, x| if x.abs() > w.abs() { x } else { w });
        let shares = if split.is_empty() {
            "— | — | —".to_string()
        } else {
            format!("{} | {} | {}", share(part(|k| k.channel), total), share(part(|k| k.junction), total), share(part(|k| k.gate), total))
        };
        let _ = writeln!(
            s,
            "| {} | {} | {} ({} split) | {:.1} | {shares} | {} | {} |",
            c.cell,
            c.pvt.name(),
            c.states.len(),
            split.len(),
            1e12 * mean_leak * c.vdd,
            if split.is_empty() { "—".into() } else { format!("{:+.2} %", 100.0 * closure) },
            signed_pct(c.worst_probe_offset())
        );
    }
    for c in cells {
        let _ = writeln!(
            s,
            "\n## {} at {} ({} V)\n\n| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |\n|---|---|---|---|---|---|---|---|",
            c.cell,
            c.pvt.name(),
            c.vdd
        );
        for st in &c.states {
            let inputs: f64 = st.i_inputs.iter().map(|i| i.abs()).sum();
            let Some(k) = &st.components else {
                let _ = writeln!(
                    s,
                    "| `{}` | {:.2} | — | — | — | no split: sampled at the end of the transient hold without probe averages | — | {:.3} |",
                    st.label,
                    1e12 * st.power,
                    1e12 * inputs
                );
                continue;
            };
            let _ = writeln!(
                s,
                "| `{}` | {:.2} | {} | {} | {} | {:+.2} % | {} | {:.3} |",
                st.label,
                1e12 * st.power,
                share(k.channel, st.i_vdd),
                share(k.junction, st.i_vdd),
                share(k.gate, st.i_vdd),
                100.0 * k.closure,
                if st.settled_by == SettledBy::Transient { "hold".into() } else { signed_pct(c.reference_op(&st.label).map(|r| st.i_vdd / r - 1.0)) },
                1e12 * inputs
            );
        }
    }
    s
}

