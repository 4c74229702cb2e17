//! Reachable states of a sequential cell, enumerated from its kit Liberty function (ff, latch or
//! statetable group and pin functions), and the switching sequence that establishes each state
//! in simulation.
//!
//! A state is an assignment of the input pins plus the stored value (the first variable of the
//! ff/latch group, or the statetable's internal node). It is reachable when the inputs do not
//! force a different stored value: an active clear/preset, a transparent latch or a statetable
//! row with a definite next value force it; otherwise (hold) both values are reachable. Outputs
//! follow from the pin functions. The `when` of a state names every input and every output pin,
//! as the kit's own `when` strings do.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use super::catalogue::CellInfo;
use crate::liberty::{Direction, Expr, Statetable};

/// Most input pins whose assignments [`Behaviour::states`] enumerates (the product's cells have
/// at most 4).
const MAX_INPUTS: usize = 16;

/// How a cell stores its value.
#[derive(Clone, Debug)]
enum Memory {
    /// `ff`: captures `next_state` when `clocked_on` rises.
    Edge { clocked_on: Expr, next_state: Expr },
    /// `latch`: follows `data_in` while `enable` is true.
    Latch { enable: Expr, data_in: Expr },
    /// `statetable` with one internal node: a row's next value `L`/`H` forces it, `N` holds.
    Table(Statetable),
}

/// A cell's storage behaviour, read from its kit Liberty group.
#[derive(Clone, Debug)]
pub struct Behaviour {
    /// Input pins, in the kit Liberty's pin order.
    pub inputs: Vec<String>,
    /// Output pins and their functions (or `state_function`), in pin order.
    outputs: Vec<(String, Expr)>,
    /// The stored variable (`IQN` of `ff (IQN,IQNN)`, `IQ` of a latch or statetable).
    pub var1: String,
    /// The complementary variable of an ff/latch group.
    var2: Option<String>,
    memory: Memory,
    clear: Option<Expr>,
    preset: Option<Expr>,
    /// (var1, var2) when clear and preset are both active (`clear_preset_var1/2`).
    clear_and_preset: Option<(bool, bool)>,
}

/// One reachable state and the input sequence that sets it up.
#[derive(Clone, Debug, Serialize)]
pub struct CellState {
    /// Input pin values, in [`Behaviour::inputs`] order.
    pub inputs: Vec<(String, bool)>,
    /// Output pin values.
    pub outputs: Vec<(String, bool)>,
    /// The stored variable's value.
    pub stored: bool,
    /// The inputs set the stored value (async clear/preset, transparent latch), not the history.
    pub forced: bool,
    /// Input values step by step (same order as `inputs`); the first is applied at the start,
    /// the last equals the final inputs.
    pub sequence: Vec<Vec<bool>>,
}

fn parse(what: &str, text: &str, cell: &str) -> Result<Expr> {
    Expr::parse(text).with_context(|| format!("cell {cell}: {what} '{text}'"))
}

fn level(symbol: &str) -> Result<Option<bool>> {
    Ok(match symbol {
        "L" => Some(false),
        "H" => Some(true),
        "-" | "N" => None,
        other => bail!("statetable symbol '{other}' is not supported (L, H, -, N are)"),
    })
}

fn preset_var(v: Option<&str>) -> Result<Option<bool>> {
    match v {
        None => Ok(None),
        Some("L") => Ok(Some(false)),
        Some("H") => Ok(Some(true)),
        Some(other) => bail!("clear_preset_var '{other}' is not supported (L, H are)"),
    }
}

impl Behaviour {
    /// Reads the behaviour of `cell` from its kit Liberty groups.
    pub fn of(cell: &CellInfo) -> Result<Behaviour> {
        let k = &cell.kit_cell;
        let name = &cell.name;
        let pins = |dir: Direction| k.pins.iter().filter(move |p| p.direction == Some(dir));
        let inputs: Vec<String> = pins(Direction::Input).map(|p| p.name.clone()).collect();
        let outputs = pins(Direction::Output)
            .map(|p| {
                let f = p.function.as_ref().or(p.state_function.as_ref()).with_context(|| {
                    format!("cell {name}: output {} has neither function nor state_function", p.name)
                })?;
                Ok((p.name.clone(), parse("function", f, name)?))
            })
            .collect::<Result<Vec<_>>>()?;
        let opt = |what: &str, t: &Option<String>| t.as_ref().map(|t| parse(what, t, name)).transpose();
        let b = if let Some(ff) = &k.ff {
            let clocked_on = parse("clocked_on", ff.clocked_on.as_deref().context("ff without clocked_on")?, name)?;
            let next_state = parse("next_state", ff.next_state.as_deref().context("ff without next_state")?, name)?;
            let both = match (preset_var(ff.clear_preset_var1.as_deref())?, preset_var(ff.clear_preset_var2.as_deref())?) {
                (Some(a), Some(b)) => Some((a, b)),
                (None, None) => None,
                _ => bail!("cell {name}: only one of clear_preset_var1/2 is given"),
            };
            Behaviour {
                var1: ff.names.first().cloned().context("ff group without variable names")?,
                var2: ff.names.get(1).cloned(),
                memory: Memory::Edge { clocked_on, next_state },
                clear: opt("clear", &ff.clear)?,
                preset: opt("preset", &ff.preset)?,
                clear_and_preset: both,
                inputs,
                outputs,
            }
        } else if let Some(l) = &k.latch {
            Behaviour {
                var1: l.names.first().cloned().context("latch group without variable names")?,
                var2: l.names.get(1).cloned(),
                memory: Memory::Latch {
                    enable: parse("enable", l.enable.as_deref().context("latch without enable")?, name)?,
                    data_in: parse("data_in", l.data_in.as_deref().context("latch without data_in")?, name)?,
                },
                clear: opt("clear", &l.clear)?,
                preset: opt("preset", &l.preset)?,
                clear_and_preset: None,
                inputs,
                outputs,
            }
        } else if let Some(t) = &k.statetable {
            if t.internal_nodes.len() != 1 {
                bail!("cell {name}: statetable with {} internal nodes (one is supported)", t.internal_nodes.len());
            }
            for row in &t.rows {
                if row.inputs.len() != t.inputs.len() || row.next.len() != 1 {
                    bail!("cell {name}: statetable row {:?} does not match its header", row);
                }
            }
            Behaviour {
                var1: t.internal_nodes[0].clone(),
                var2: None,
                memory: Memory::Table(t.clone()),
                clear: None,
                preset: None,
                clear_and_preset: None,
                inputs,
                outputs,
            }
        } else {
            bail!("cell {name}: no ff, latch or statetable group in the kit Liberty")
        };
        if b.inputs.len() > 12 {
            bail!("cell {name}: {} inputs are too many to enumerate", b.inputs.len());
        }
        Ok(b)
    }

    fn lookup<'a>(&'a self, values: &'a [bool]) -> impl Fn(&str) -> Option<bool> + 'a {
        move |n: &str| self.inputs.iter().position(|p| p == n).map(|i| values[i])
    }

    /// The stored (var1, var2) values that the inputs force, or `None` when they hold.
    fn forced(&self, values: &[bool]) -> Result<Option<(bool, bool)>> {
        let get = self.lookup(values);
        let truth = |e: &Option<Expr>| -> Result<bool> {
            match e {
                None => Ok(false),
                Some(e) => e.eval(&get).with_context(|| format!("'{e}' names a pin that is not an input")),
            }
        };
        match (truth(&self.clear)?, truth(&self.preset)?) {
            (true, true) => {
                return self.clear_and_preset.map(Some).context("clear and preset both active, no clear_preset_var")
            }
            (true, false) => return Ok(Some((false, true))),
            (false, true) => return Ok(Some((true, false))),
            (false, false) => {}
        }
        let eval = |e: &Expr| e.eval(&get).with_context(|| format!("'{e}' names a pin that is not an input"));
        match &self.memory {
            Memory::Edge { .. } => Ok(None),
            Memory::Latch { enable, data_in } => {
                Ok(if eval(enable)? { Some(eval(data_in)?).map(|d| (d, !d)) } else { None })
            }
            Memory::Table(t) => {
                for row in &t.rows {
                    let mut hit = true;
                    for (pin, sym) in t.inputs.iter().zip(&row.inputs) {
                        let v = get(pin).with_context(|| format!("statetable input {pin} is not an input pin"))?;
                        if level(sym)?.is_some_and(|want| want != v) {
                            hit = false;
                        }
                    }
                    if hit {
                        return Ok(level(&row.next[0])?.map(|v| (v, !v)));
                    }
                }
                bail!("no statetable row matches inputs {values:?}")
            }
        }
    }

    fn outputs_for(&self, values: &[bool], var1: bool, var2: bool) -> Result<Vec<(String, bool)>> {
        let get = self.lookup(values);
        let lookup = |n: &str| {
            if n == self.var1 {
                Some(var1)
            } else if Some(n) == self.var2.as_deref() {
                Some(var2)
            } else {
                get(n)
            }
        };
        self.outputs
            .iter()
            .map(|(pin, f)| Ok((pin.clone(), f.eval(&lookup).with_context(|| format!("function of {pin} '{f}'"))?)))
            .collect()
    }

    /// Runs the behaviour over a sequence of input values; the stored value at the end, or
    /// `None` if nothing set it.
    pub fn simulate(&self, sequence: &[Vec<bool>]) -> Result<Option<bool>> {
        let mut state = None;
        for (k, values) in sequence.iter().enumerate() {
            if let (Memory::Edge { clocked_on, next_state }, Some(prev)) = (&self.memory, k.checked_sub(1)) {
                let on = |v: &[bool]| clocked_on.eval(&self.lookup(v)).context("clocked_on names a non-input");
                if !on(&sequence[prev])? && on(values)? {
                    state = Some(next_state.eval(&self.lookup(values)).context("next_state names a non-input")?);
                }
            }
            if let Some((v, _)) = self.forced(values)? {
                state = Some(v);
            }
        }
        Ok(state)
    }

    /// The output pin values after a sequence (the stored value from [`simulate`], the
    /// complementary variable from the forcing inputs where they force both); `None` if nothing
    /// set the stored value.
    ///
    /// [`simulate`]: Behaviour::simulate
    pub fn outputs_after(&self, sequence: &[Vec<bool>]) -> Result<Option<Vec<(String, bool)>>> {
        let (Some(stored), Some(last)) = (self.simulate(sequence)?, sequence.last()) else { return Ok(None) };
        let (v1, v2) = self.forced(last)?.unwrap_or((stored, !stored));
        self.outputs_for(last, v1, v2).map(Some)
    }

    /// Every reachable state, each with a sequence that sets it up (checked by [`simulate`]).
    ///
    /// [`simulate`]: Behaviour::simulate
    pub fn states(&self) -> Result<Vec<CellState>> {
        let n = self.inputs.len();
        // every input assignment is visited: 2^n (a damaged Liberty could list any number of pins)
        if n > MAX_INPUTS {
            bail!("{} input pins ({:?}): at most {MAX_INPUTS} are enumerated", n, self.inputs);
        }
        let mut out: Vec<CellState> = Vec::new();
        for bits in 0..(1u32 << n) {
            // first input is the most significant bit, so states come in the kit's order
            let values: Vec<bool> = (0..n).map(|i| bits >> (n - 1 - i) & 1 == 1).collect();
            let forced = self.forced(&values)?;
            for stored in [false, true] {
                let (v1, v2) = match forced {
                    Some((v1, v2)) if v1 == stored => (v1, v2),
                    Some(_) => continue,
                    None => (stored, !stored),
                };
                let outputs = self.outputs_for(&values, v1, v2)?;
                if out.iter().any(|s| s.inputs.iter().map(|p| p.1).eq(values.iter().copied()) && s.outputs == outputs) {
                    continue;
                }
                let sequence = self.sequence(&values, stored, forced.is_some())?;
                let reached = self.simulate(&sequence)?;
                if reached != Some(stored) {
                    bail!("internal: sequence {sequence:?} reaches {reached:?}, not {stored}");
                }
                out.push(CellState {
                    inputs: self.inputs.iter().cloned().zip(values.iter().copied()).collect(),
                    outputs,
                    stored,
                    forced: forced.is_some(),
                    sequence,
                });
            }
        }
        Ok(out)
    }

    fn sequence(&self, fin: &[bool], stored: bool, forced: bool) -> Result<Vec<Vec<bool>>> {
        match &self.memory {
            Memory::Edge { clocked_on, next_state } => self.edge_sequence(clocked_on, next_state, fin, stored, forced),
            _ => self.level_sequence(fin, stored),
        }
    }

    /// ff: clock at its pre-edge level with the data to capture, the active edge, then the data
    /// pins moved one by one to their final values, then the clock to its final level.
    fn edge_sequence(&self, clocked_on: &Expr, next: &Expr, fin: &[bool], stored: bool, forced: bool) -> Result<Vec<Vec<bool>>> {
        let vars = clocked_on.vars();
        let [clock] = vars.as_slice() else { bail!("clocked_on '{clocked_on}' must name one pin") };
        let ci = self.inputs.iter().position(|p| p == clock).context("clock is not an input")?;
        let mut pre = fin.to_vec();
        pre[ci] = false;
        if clocked_on.eval(&self.lookup(&pre)) == Some(true) {
            pre[ci] = true;
        }
        let data: Vec<usize> = next.vars().iter().filter_map(|v| self.inputs.iter().position(|p| p == v)).collect();
        let mut capture = pre.clone();
        if !forced {
            let mut best: Option<(usize, Vec<bool>)> = None;
            for bits in 0..(1u32 << data.len()) {
                let mut c = pre.clone();
                for (j, &i) in data.iter().enumerate() {
                    c[i] = bits >> j & 1 == 1;
                }
                let distance = (0..c.len()).filter(|&i| c[i] != fin[i]).count();
                if next.eval(&self.lookup(&c)) == Some(stored) && best.as_ref().is_none_or(|(d, _)| distance < *d) {
                    best = Some((distance, c));
                }
            }
            capture = best.with_context(|| format!("no data values make next_state '{next}' {stored}"))?.1;
        }
        let mut seq = vec![capture.clone()];
        let mut cur = capture;
        cur[ci] = !cur[ci];
        seq.push(cur.clone());
        for i in (0..fin.len()).filter(|&i| i != ci) {
            if cur[i] != fin[i] {
                cur[i] = fin[i];
                seq.push(cur.clone());
            }
        }
        if cur[ci] != fin[ci] {
            seq.push(fin.to_vec());
        }
        Ok(seq)
    }

    /// latch/statetable: the nearest inputs that force the stored value, then the pins moved to
    /// their final values one at a time in an order that never forces the other value.
    fn level_sequence(&self, fin: &[bool], stored: bool) -> Result<Vec<Vec<bool>>> {
        let n = fin.len();
        let mut best: Option<(usize, Vec<bool>)> = None;
        for bits in 0..(1u32 << n) {
            let c: Vec<bool> = (0..n).map(|i| bits >> (n - 1 - i) & 1 == 1).collect();
            let distance = (0..n).filter(|&i| c[i] != fin[i]).count();
            if self.forced(&c)?.map(|f| f.0) == Some(stored) && best.as_ref().is_none_or(|(d, _)| distance < *d) {
                best = Some((distance, c));
            }
        }
        let capture = best.with_context(|| format!("no inputs force {} to {stored}", self.var1))?.1;
        let changed: Vec<usize> = (0..n).filter(|&i| capture[i] != fin[i]).collect();
        for order in permutations(&changed) {
            let mut seq = vec![capture.clone()];
            let mut cur = capture.clone();
            let mut ok = true;
            for &i in &order {
                cur[i] = fin[i];
                if self.forced(&cur)?.is_some_and(|f| f.0 != stored) {
                    ok = false;
                    break;
                }
                seq.push(cur.clone());
            }
            if ok {
                return Ok(seq);
            }
        }
        bail!("no order of input changes keeps {} at {stored}", self.var1)
    }
}

fn permutations(items: &[usize]) -> Vec<Vec<usize>> {
    if items.len() <= 1 {
        return vec![items.to_vec()];
    }
    let mut out = Vec::new();
    for (k, &first) in items.iter().enumerate() {
        let rest: Vec<usize> = items.iter().enumerate().filter(|(j, _)| *j != k).map(|(_, &v)| v).collect();
        for mut p in permutations(&rest) {
            p.insert(0, first);
            out.push(p);
        }
    }
    out
}

impl CellState {
    fn pins(&self) -> impl Iterator<Item = &(String, bool)> {
        self.inputs.iter().chain(&self.outputs)
    }

    /// Liberty `when` string in the kit's style, e.g. `(!CLK * D * !QN)`.
    pub fn when(&self) -> String {
        let terms: Vec<String> = self.pins().map(|(p, v)| if *v { p.clone() } else { format!("!{p}") }).collect();
        format!("({})", terms.join(" * "))
    }

    /// `CLK=0 D=1 QN=0`: the form `jleak settle --state` takes.
    pub fn label(&self) -> String {
        self.pins().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect::<Vec<_>>().join(" ")
    }

    /// Whether `label` (`CLK=0 D=1 QN=0`, any order, pin names without regard to case) names
    /// exactly this state.
    pub fn matches_label(&self, label: &str) -> bool {
        let given: Vec<(String, bool)> = label
            .split_whitespace()
            .filter_map(|t| t.split_once('=').map(|(p, v)| (p.to_ascii_uppercase(), v == "1")))
            .collect();
        given.len() == self.pins().count()
            && self.pins().all(|(p, v)| given.iter().any(|(g, gv)| *g == p.to_ascii_uppercase() && gv == v))
    }
}

/// Differences between our states and the kit's `when` list: (kit whens no state of ours
/// matches, our states no kit when matches), compared as boolean functions.
pub fn compare_with_kit(states: &[CellState], kit_when: &[String]) -> Result<(Vec<String>, Vec<String>)> {
    let ours: Vec<Expr> = states.iter().map(|s| Expr::parse(&s.when())).collect::<Result<_, _>>()?;
    let kit: Vec<Expr> = kit_when.iter().map(|w| Expr::parse(w)).collect::<Result<_, _>>()?;
    let same = |a: &Expr, b: &Expr| a.equivalent(b) == Some(true);
    let missing = kit.iter().zip(kit_when).filter(|(k, _)| !ours.iter().any(|o| same(o, k))).map(|(_, w)| w.clone()).collect();
    let extra = ours.iter().zip(states).filter(|(o, _)| !kit.iter().any(|k| same(o, k))).map(|(_, s)| s.when()).collect();
    Ok((missing, extra))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::catalogue::catalogue;
    use crate::kit::{Flavour, Kit};

    fn cells() -> Vec<CellInfo> {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        catalogue(&kit, &[Flavour::R]).unwrap()
    }

    #[test]
    fn states_match_the_kit_when_lists_for_all_seven_cells() {
        for cell in cells() {
            let states = Behaviour::of(&cell).unwrap().states().unwrap();
            let (missing, extra) = compare_with_kit(&states, &cell.kit_when).unwrap();
            assert!(missing.is_empty() && extra.is_empty(), "{}: missing {missing:?} extra {extra:?}", cell.name);
            assert_eq!(states.len(), cell.kit_when.len(), "{}", cell.name);
        }
    }

    #[test]
    fn counts_and_forcing() {
        let cells = cells();
        let get = |b: &str| {
            let c = cells.iter().find(|c| c.base == b).unwrap();
            Behaviour::of(c).unwrap().states().unwrap()
        };
        let counts: Vec<usize> = ["DFFHQNx1", "SDFHx2", "DFFASRHQNx1", "DHLx1", "ICGx1"].iter().map(|b| get(b).len()).collect();
        assert_eq!(counts, [8, 32, 20, 6, 12]);
        // transparent latch states are forced, opaque ones are not
        let dhl = get("DHLx1");
        assert_eq!(dhl.iter().filter(|s| s.forced).count(), 2);
        // both async pins low: QN from clear_preset_var1 = L
        let asr = get("DFFASRHQNx1");
        let both = asr.iter().find(|s| s.label().contains("RESETN=0 SETN=0")).unwrap();
        assert_eq!(both.outputs, vec![("QN".to_string(), false)]);
    }

    #[test]
    fn icg_high_gclk_is_captured_while_clk_is_low() {
        let cells = cells();
        let icg = cells.iter().find(|c| c.base == "ICGx1").unwrap();
        let states = Behaviour::of(icg).unwrap().states().unwrap();
        let s = states.iter().find(|s| s.matches_label("CLK=1 ENA=0 SE=0 GCLK=1")).unwrap();
        // starts with CLK low and an enable high, ends with both enables low and CLK high
        assert!(!s.sequence[0][0] && (s.sequence[0][1] || s.sequence[0][2]));
        assert_eq!(s.sequence.last().unwrap(), &vec![true, false, false]);
        assert_eq!(s.when(), "(CLK * !ENA * !SE * GCLK)");
    }

    #[test]
    fn flop_sequence_has_one_active_edge() {
        let cells = cells();
        let dff = cells.iter().find(|c| c.base == "DFFHQNx1").unwrap();
        let b = Behaviour::of(dff).unwrap();
        for s in b.states().unwrap() {
            let rising = s.sequence.windows(2).filter(|w| !w[0][0] && w[1][0]).count();
            assert_eq!(rising, 1, "{}", s.label());
        }
    }

    #[test]
    fn too_many_inputs_is_an_error_not_an_overflow() {
        let cells = cells();
        let mut b = Behaviour::of(cells.iter().find(|c| c.base == "DHLx1").unwrap()).unwrap();
        b.inputs.extend((0..40).map(|k| format!("X{k}")));
        let e = b.states().unwrap_err().to_string();
        assert!(e.contains("42 input pins"), "{e}");
    }
}
