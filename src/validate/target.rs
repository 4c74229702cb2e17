//! What a library claims for one cell, resolved against the netlist: each leakage `when` tied
//! to a reachable state (with the switching sequence that sets it up) and each input pin's
//! capacitances, in SI units.

use anyhow::{Context, Result};

use super::Problem;
use crate::cell::catalogue::{cell_info, CellInfo};
use crate::cell::states::{Behaviour, CellState};
use crate::kit::Flavour;
use crate::liberty::{Cell, Direction, Expr, Library};
use crate::netlist::Netlist;

/// A leakage_power group to replay.
#[derive(Clone, Debug)]
pub struct LeakageTarget {
    /// The `when` as written.
    pub when: String,
    /// value × leakage_power_unit, W.
    pub expected: f64,
    /// Index into [`CellTarget::states`].
    pub state: usize,
}

/// An input pin's capacitance attributes, F (those the library gives).
#[derive(Clone, Debug)]
pub struct CapTarget {
    pub pin: String,
    pub capacitance: Option<f64>,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

/// One cell of the library, ready to replay.
#[derive(Clone, Debug)]
pub struct CellTarget {
    /// The cell as the catalogue builds it, from the given netlist and the library's own
    /// pins and function groups (not the kit's).
    pub info: CellInfo,
    pub states: Vec<CellState>,
    pub leakage: Vec<LeakageTarget>,
    pub caps: Vec<CapTarget>,
}

/// Flavour and base name from a cell name (`DFFHQNx1_ASAP7_75t_R`).
fn split_name(name: &str) -> Result<(String, Flavour)> {
    Flavour::ALL
        .iter()
        .find_map(|f| name.strip_suffix(f.cell_suffix()).map(|b| (b.to_string(), *f)))
        .with_context(|| format!("cell {name}: the name does not end in an ASAP7 flavour suffix"))
}

/// The flavour of every cell of a library (from the names); an error if they differ.
pub fn library_flavour(lib: &Library) -> Result<Flavour> {
    let mut flavours = lib.cells.iter().map(|c| split_name(&c.name).map(|(_, f)| f)).collect::<Result<Vec<_>>>()?;
    flavours.dedup();
    match flavours.as_slice() {
        [f] => Ok(*f),
        [] => anyhow::bail!("the library has no cells"),
        _ => anyhow::bail!("the library mixes flavours {flavours:?}: give --flavour"),
    }
}

/// Resolves one library cell against the CDL `netlist`. `watts` and `farads` are the library's
/// leakage and capacitance units. Returns the target and what the library leaves unresolved
/// (a `when` matching no reachable state or the same state as another, a state without a
/// value).
pub fn cell_target(cell: &Cell, netlist: &Netlist, lib: &Library, watts: f64, farads: f64) -> Result<(CellTarget, Vec<Problem>)> {
    let (base, flavour) = split_name(&cell.name)?;
    let info = cell_info(&base, flavour, netlist, lib)?;
    let states = Behaviour::of(&info)?.states()?;
    let exprs: Vec<Expr> = states.iter().map(|s| Expr::parse(&s.when())).collect::<Result<_, _>>()?;
    let power = cell.pg_pin_of("primary_power")?;
    let mut problems = Vec::new();
    let problem = |m: String| Problem { cell: cell.name.clone(), message: m };
    let mut leakage: Vec<LeakageTarget> = Vec::new();
    for group in cell.leakage_power.iter().filter(|g| g.related_pg_pin.as_deref() == Some(power.as_str())) {
        let Some(when) = &group.when else {
            problems.push(problem(format!("a leakage_power group on {power} without when")));
            continue;
        };
        let e = Expr::parse(when).with_context(|| format!("cell {}: when '{when}'", cell.name))?;
        match exprs.iter().position(|s| s.equivalent(&e) == Some(true)) {
            None => problems.push(problem(format!("when {when} is no reachable state of the cell"))),
            Some(k) if leakage.iter().any(|l| l.state == k) => {
                problems.push(problem(format!("when {when} names the same state as another group")))
            }
            Some(k) => leakage.push(LeakageTarget { when: when.clone(), expected: group.value * watts, state: k }),
        }
    }
    for (k, s) in states.iter().enumerate() {
        if !leakage.iter().any(|l| l.state == k) {
            problems.push(problem(format!("state {} has no leakage_power group", s.when())));
        }
    }
    let caps = cell
        .pins
        .iter()
        .filter(|p| p.direction == Some(Direction::Input))
        .map(|p| CapTarget {
            pin: p.name.clone(),
            capacitance: p.capacitance.map(|c| c * farads),
            rise: p.rise_capacitance.map(|c| c * farads),
            fall: p.fall_capacitance.map(|c| c * farads),
        })
        .collect();
    Ok((CellTarget { info, states, leakage, caps }, problems))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_split_into_base_and_flavour() {
        assert_eq!(split_name("DFFHQNx1_ASAP7_75t_SL").unwrap(), ("DFFHQNx1".to_string(), Flavour::SL));
        assert_eq!(split_name("DHLx1_ASAP7_75t_R").unwrap(), ("DHLx1".to_string(), Flavour::R));
        assert!(split_name("INVx1").is_err());
        let lib = |cells: &str| crate::liberty::parse_liberty(&format!("library (x) {{ {cells} }}"), "t").unwrap();
        assert_eq!(library_flavour(&lib("cell (A_ASAP7_75t_L) { } cell (B_ASAP7_75t_L) { }")).unwrap(), Flavour::L);
        assert!(library_flavour(&lib("cell (A_ASAP7_75t_L) { } cell (B_ASAP7_75t_R) { }")).is_err());
    }
}
