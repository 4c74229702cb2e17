//! The settled start of a table's trials: the start state's switching sequence played once,
//! in a deck of its own, instead of in every trial.
//!
//! The settle deck plays the sequence on one instance exactly as a trial deck from 0 V does
//! ([`Start::Sequence`]) and reads every node of the cell's own subckt (not inside its
//! parasitic subckts) and every output at the moment a trial from 0 V would be [`LEAD`] before
//! its first event (one step after the sequence's last change, less that lead). Trial decks
//! then start from those voltages as initial conditions (`.ic`, without `uic`: ngspice solves
//! the operating point with those nodes held, so the devices' own internal nodes are
//! consistent, and lets them go at time 0). That is the state the sequence left, not a DC
//! one: some nodes have not settled a step after the sequence (an off stack's inner node
//! pushed below ground by a clock edge, recovering over microseconds), and a start from the
//! DC operating point instead moved DHLx1's hold_falling boundaries by up to 1.1 ps at SS
//! 150 C. The check deck starts one instance so and runs [`CHECK_SPAN`]: every node and
//! output that was at a logic level must still be there, and every output at its start
//! level (the rule of the state leakage's settle check, src/cell/leakage.rs). Where that does
//! not hold, the trials play the sequence themselves, and the reason is returned.

use std::collections::HashMap;

use anyhow::{Context, Result};

use super::deck::{measured_values, output, sequence_end, sequence_wave, Bench, Parts, LEAD, STEP};
use super::trial::Probe;
use crate::cell::leakage::logic;
use crate::spice::deck::num;

/// The check deck runs this long from the settled start.
pub const CHECK_SPAN: f64 = 50e-12;

/// The start state of a probe's trials as its sequence leaves it: node voltages (V above VSS).
#[derive(Clone, Debug, PartialEq)]
pub struct Seed {
    /// Nodes of the cell's own subckt, by their name inside the instance.
    pub nodes: Vec<(String, f64)>,
    /// Outputs (pin name as in the probe), on their load outside the instance.
    pub outputs: Vec<(String, f64)>,
}

impl Seed {
    /// The `.ic` lines of trial instance `k` (outputs on `o_<k>_<pin>`).
    pub fn initial_conditions(&self, k: usize) -> Vec<String> {
        let nodes = self.nodes.iter().map(|(n, v)| format!(".ic v(x_{k}.{n})={}", volts(*v)));
        nodes.chain(self.outputs.iter().map(|(o, v)| format!(".ic v(o_{k}_{})={}", o.to_ascii_lowercase(), volts(*v)))).collect()
    }
}

/// Volts to the microvolt.
fn volts(v: f64) -> String {
    num((v * 1e6).round() / 1e6)
}

/// The nodes of subckt `name` in ngspice text `text` that are not its ports (lower case, in
/// order of first use): terminals of its `N` devices, nodes of its `X` instances, ends of its
/// `C` and `R` elements.
pub fn internal_nodes(text: &str, name: &str) -> Result<Vec<String>> {
    let mut lines = text.lines().map(str::trim);
    let head = lines
        .by_ref()
        .find(|l| {
            let mut t = l.split_whitespace();
            t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && t.next().is_some_and(|n| n.eq_ignore_ascii_case(name))
        })
        .with_context(|| format!("no .subckt {name} in the cell's netlist"))?;
    let ports: Vec<String> = head.split_whitespace().skip(2).map(str::to_ascii_lowercase).collect();
    let mut out: Vec<String> = Vec::new();
    for l in lines {
        let t: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = t.first() else { continue };
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(out);
        }
        let nodes: &[&str] = match first.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('n') if t.len() >= 5 => &t[1..5],
            Some('x') if t.len() >= 2 => &t[1..t.len() - 1],
            Some('c' | 'r') if t.len() >= 3 => &t[1..3],
            _ => &[],
        };
        for n in nodes.iter().map(|n| n.to_ascii_lowercase()) {
            if n != "0" && !ports.contains(&n) && !out.contains(&n) {
                out.push(n);
            }
        }
    }
    anyhow::bail!("subckt {name} has no .ends")
}

/// The settled start of `probe`'s trials, or why its trials must play the sequence.
pub fn settle(bench: &Bench, probe: &Probe, label: &str) -> Result<std::result::Result<Seed, String>> {
    let (text, subckt) = bench.netlist();
    let nodes = internal_nodes(text, subckt)?;
    let seq = &probe.start.sequence;
    let inputs: Vec<&str> = probe.start.inputs.iter().map(|(p, _)| p.as_str()).collect();
    let th = &bench.th;
    // a trial from the settled start starts its first event LEAD after it: at the time a trial
    // that plays the sequence starts its own
    let at = sequence_end(seq.len()) + STEP - LEAD;
    // the same circuit as a trial's, with the inputs' sequence only
    let mut sources = Vec::new();
    let mut node_of = HashMap::new();
    for (i, pin) in inputs.iter().enumerate() {
        let wave = sequence_wave(th, bench.vdd, seq, i, &[])?;
        sources.push(format!("V_{i} n_{i} 0 {wave}"));
        node_of.insert(pin.to_ascii_uppercase(), format!("n_{i}"));
    }
    let mut loads = Vec::new();
    let instance = bench.instance(0, &node_of, &probe.start_outputs, &mut loads)?;
    let reads = |when: f64| -> (Vec<String>, Vec<String>) {
        let mut names = Vec::new();
        let mut measures = Vec::new();
        for (j, n) in nodes.iter().enumerate() {
            names.push(format!("n{j}"));
            measures.push(format!("meas tran n{j} find v(x_0.{n}) at={}", num(when)));
        }
        for (j, (o, _)) in probe.start_outputs.iter().enumerate() {
            names.push(format!("o{j}"));
            measures.push(format!("meas tran o{j} find v(o_0_{}) at={}", o.to_ascii_lowercase(), num(when)));
        }
        (names, measures)
    };
    let read = |out: &crate::spice::RunOutput, deck: &crate::spice::Deck| -> Result<Seed> {
        let vals = measured_values(output(out)?).with_context(|| deck.describe())?;
        let get = |n: &str| vals.get(n).copied().with_context(|| format!("{}: no measure {n}", deck.describe()));
        Ok(Seed {
            nodes: nodes.iter().enumerate().map(|(j, n)| Ok((n.clone(), get(&format!("n{j}"))?))).collect::<Result<_>>()?,
            outputs: probe.start_outputs.iter().enumerate().map(|(j, (o, _))| Ok((o.clone(), get(&format!("o{j}"))?))).collect::<Result<_>>()?,
        })
    };

    // one instance from `initial` (none: from 0 V through the sequence), read at `when`, a step
    // before its end so that the reading time lies inside the run
    let run = |what: String, settled: bool, sources: &[String], initial: Vec<String>, when: f64| -> Result<(Seed, String)> {
        let (names, measures) = reads(when);
        let (out, deck) = bench.run_parts(&what, |tmax| Parts {
            what: what.clone(),
            settled,
            sources: sources.to_vec(),
            instances: vec![instance.clone()],
            loads: loads.clone(),
            initial: initial.clone(),
            tstop: when + tmax,
            tmax,
            measures: measures.clone(),
            names: names.clone(),
        })?;
        Ok((read(&out, &deck)?, deck.describe()))
    };
    let (seed, _) = run(format!("{label}, start state settled by its sequence"), false, &sources, Vec::new(), at)?;
    // that state as the initial conditions, inputs at their start levels, for a while
    let last = &seq[seq.len() - 1];
    let dc: Vec<String> = inputs.iter().enumerate().map(|(i, _)| format!("V_{i} n_{i} 0 {}", num(if last[i] { bench.vdd } else { 0.0 }))).collect();
    let (then, check) = run(format!("{label}, settled start state checked"), true, &dc, seed.initial_conditions(0), CHECK_SPAN)?;
    Ok(judge(&seed, &then, &probe.start_outputs, bench.vdd).map(|()| seed).map_err(|why| format!("{check}: {why}")))
}

/// Whether the state `then`, some time after a start from `seed`, still holds the state the
/// seed describes: every node and output that is at a logic level in the seed at that level,
/// and every output at its start level.
pub fn judge(seed: &Seed, then: &Seed, start_outputs: &[(String, bool)], vdd: f64) -> std::result::Result<(), String> {
    for ((n, s), (_, v)) in seed.nodes.iter().chain(&seed.outputs).zip(then.nodes.iter().chain(&then.outputs)) {
        if let Some(l) = logic(*s, vdd) {
            if logic(*v, vdd) != Some(l) {
                return Err(format!("node {n} left its level: {s} V after the sequence, {v} V {} ps after the settled start", CHECK_SPAN * 1e12));
            }
        }
    }
    for ((o, want), (_, v)) in start_outputs.iter().zip(&then.outputs) {
        if logic(*v, vdd) != Some(*want) {
            return Err(format!("output {o} at {v} V {} ps after the settled start, expected {}", CHECK_SPAN * 1e12, u8::from(*want)));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "\
.subckt PM_c_1 vss a b
c1 a vss 1e-18
r1 a b 2.0
.ends PM_c_1
.subckt c VSS VDD A Y
NM0 n1 A VSS VSS nmos_rvt l=2e-8 nfin=2
NM1 Y n1 VDD VDD pmos_rvt l=2e-8 nfin=2
x_PM_c_1 VSS n1 n2 PM_c_1
c2 n2 0 1e-18
.ends c
";

    #[test]
    fn internal_nodes_are_the_cells_own_non_port_nodes() {
        assert_eq!(internal_nodes(NET, "c").unwrap(), vec!["n1", "n2"]);
        assert_eq!(internal_nodes(NET, "PM_c_1").unwrap(), Vec::<String>::new());
        assert!(internal_nodes(NET, "nokit").is_err());
        assert!(internal_nodes(".subckt c A\nNM0 n1 A 0 0 nmos\n", "c").is_err(), "no .ends");
    }

    fn seed(nodes: &[f64], outputs: &[f64]) -> Seed {
        Seed {
            nodes: nodes.iter().enumerate().map(|(j, v)| (format!("n{j}"), *v)).collect(),
            outputs: outputs.iter().enumerate().map(|(j, v)| (format!("Q{j}"), *v)).collect(),
        }
    }

    #[test]
    fn the_operating_point_must_keep_every_logic_level_and_the_start_outputs() {
        let vdd = 0.7;
        let want = [("Q0".to_string(), true)];
        let s = seed(&[0.01, 0.69, 0.35], &[0.68]);
        // a node between the levels may move; those at a level stay there
        assert!(judge(&s, &seed(&[0.0, 0.7, 0.2], &[0.7]), &want, vdd).is_ok());
        let e = judge(&s, &seed(&[0.0, 0.3, 0.35], &[0.7]), &want, vdd).unwrap_err();
        assert!(e.contains("node n1 left its level"), "{e}");
        let e = judge(&s, &seed(&[0.0, 0.7, 0.35], &[0.1]), &want, vdd).unwrap_err();
        assert!(e.contains("node Q0 left its level"), "{e}");
        // an output that the sequence left between the levels must still reach its start level
        let s = seed(&[0.0], &[0.35]);
        let e = judge(&s, &seed(&[0.0], &[0.36]), &want, vdd).unwrap_err();
        assert!(e.contains("output Q0"), "{e}");
    }

    #[test]
    fn initial_conditions_name_the_instance_and_its_loads() {
        let s = Seed { nodes: vec![("n_4_1".into(), 0.123_456_78)], outputs: vec![("QN".into(), 0.63)] };
        assert_eq!(s.initial_conditions(3), vec![".ic v(x_3.n_4_1)=0.123457", ".ic v(o_3_qn)=0.63"]);
    }
}
