//! Flattening an extracted cell: parasitic subckts expanded into the cell, with full node names.

use std::collections::HashMap;

use serde::{Deserialize, Serialize};

use super::{Capacitor, Device, Instance, Netlist, NetlistError, Resistor, Subckt};

/// Separator between instance and node/element names in flattened names (as ngspice prints them).
const SEPARATOR: char = '.';

/// A cell with every instance expanded.
///
/// Nodes of the cell keep their names; a node inside instance `x` of the cell is `x.node`.
/// Node names that match a port of the cell up to case (the parasitic subckts' `vss` against
/// the cell's `VSS`) are spelled as the port.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FlatCell {
    pub name: String,
    /// Ports in the order of the netlist the cell came from.
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
}

/// Node names of one subckt level: port (lower case) to the node it is wired to, and the
/// prefix of internal nodes.
struct Scope {
    ports: HashMap<String, String>,
    prefix: String,
}

impl Scope {
    fn node(&self, name: &str) -> String {
        match self.ports.get(&name.to_ascii_lowercase()) {
            Some(node) => node.clone(),
            None => format!("{}{name}", self.prefix),
        }
    }

    fn element(&self, name: &str) -> String {
        format!("{}{name}", self.prefix)
    }
}

/// Deepest subckt nesting accepted (the kit's cells nest one level).
const MAX_DEPTH: usize = 64;

/// The subckt `instance` of `parent` uses, checked for existence, port count and recursion.
pub(crate) fn child<'a>(
    netlist: &'a Netlist,
    parent: &Subckt,
    instance: &Instance,
    stack: &[&str],
) -> Result<&'a Subckt, NetlistError> {
    let bad = |problem: String| NetlistError::BadInstance {
        file: netlist.file.clone(),
        parent: parent.name.clone(),
        instance: instance.name.clone(),
        problem,
    };
    let sub = netlist.get(&instance.subckt).ok_or_else(|| bad(format!("no subckt {}", instance.subckt)))?;
    if stack.iter().any(|s| s.eq_ignore_ascii_case(&sub.name)) {
        return Err(bad(format!("{} instantiates itself", sub.name)));
    }
    if stack.len() >= MAX_DEPTH {
        return Err(bad(format!("subckts nest deeper than {MAX_DEPTH} levels")));
    }
    if sub.ports.len() != instance.nodes.len() {
        let (ports, nodes) = (sub.ports.len(), instance.nodes.len());
        return Err(bad(format!("{nodes} nodes, but {} has {ports} ports", sub.name)));
    }
    Ok(sub)
}

fn expand<'a>(
    netlist: &'a Netlist,
    subckt: &'a Subckt,
    scope: &Scope,
    stack: &mut Vec<&'a str>,
    flat: &mut FlatCell,
) -> Result<(), NetlistError> {
    flat.devices.extend(subckt.devices.iter().map(|d| Device {
        name: scope.element(&d.name),
        drain: scope.node(&d.drain),
        gate: scope.node(&d.gate),
        source: scope.node(&d.source),
        bulk: scope.node(&d.bulk),
        ..d.clone()
    }));
    flat.capacitors.extend(subckt.capacitors.iter().map(|c| Capacitor {
        name: scope.element(&c.name),
        a: scope.node(&c.a),
        b: scope.node(&c.b),
        farads: c.farads,
    }));
    flat.resistors.extend(subckt.resistors.iter().map(|r| Resistor {
        name: scope.element(&r.name),
        a: scope.node(&r.a),
        b: scope.node(&r.b),
        ohms: r.ohms,
    }));
    stack.push(&subckt.name);
    for instance in &subckt.instances {
        let sub = child(netlist, subckt, instance, stack)?;
        let inner = Scope {
            ports: sub
                .ports
                .iter()
                .map(|p| p.to_ascii_lowercase())
                .zip(instance.nodes.iter().map(|n| scope.node(n)))
                .collect(),
            prefix: format!("{}{}{SEPARATOR}", scope.prefix, instance.name),
        };
        expand(netlist, sub, &inner, stack, flat)?;
    }
    stack.pop();
    Ok(())
}

/// Expands every instance in `cell` (normally the parasitic `PM_` subckts of an extracted cell).
pub fn flatten_extracted(netlist: &Netlist, cell: &str) -> Result<FlatCell, NetlistError> {
    let top = netlist.require(cell)?;
    let mut flat = FlatCell {
        name: top.name.clone(),
        ports: top.ports.clone(),
        devices: Vec::new(),
        capacitors: Vec::new(),
        resistors: Vec::new(),
    };
    let scope =
        Scope { ports: top.ports.iter().map(|p| (p.to_ascii_lowercase(), p.clone())).collect(), prefix: String::new() };
    expand(netlist, top, &scope, &mut Vec::new(), &mut flat)?;
    Ok(flat)
}

#[cfg(test)]
mod tests {
    use super::super::pex::tests::{kit_extracted_r, SMALL};
    use super::super::{parse_cdl, parse_extracted};
    use super::*;

    #[test]
    fn small_cell_flattens_with_full_names() {
        let n = parse_extracted(SMALL, "inv.sp").unwrap();
        let flat = flatten_extracted(&n, "inv").unwrap();
        assert_eq!(flat.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(flat.devices.len(), 2);
        let caps: Vec<(&str, &str, &str)> =
            flat.capacitors.iter().map(|c| (c.name.as_str(), c.a.as_str(), c.b.as_str())).collect();
        assert_eq!(
            caps,
            [("cc_1", "N_A_1", "Y"), ("x_PM_INV%A.c1", "N_A_1", "VSS"), ("x_PM_INV%A2.c1", "N_A_1", "VSS")]
        );
        let r = &flat.resistors[0];
        assert_eq!((r.name.as_str(), r.a.as_str(), r.b.as_str()), ("x_PM_INV%A.r1", "N_M0_g", "N_A_1"));
    }

    #[test]
    fn internal_nodes_get_the_instance_prefix() {
        let text = ".SUBCKT IN a\nR1 a mid 1\nC1 mid 0 1f\n.ENDS\n.SUBCKT TOP A\nX1 A IN\n.ENDS\n";
        let n = parse_extracted(text, "t").unwrap();
        let flat = flatten_extracted(&n, "TOP").unwrap();
        assert_eq!((flat.resistors[0].a.as_str(), flat.resistors[0].b.as_str()), ("A", "X1.mid"));
        assert_eq!(flat.capacitors[0].b, "X1.0");
    }

    #[test]
    fn bad_instances_are_errors() {
        let cases = [
            (".SUBCKT A a\nX1 a B\n.ENDS\n", "t: instance X1 in A: no subckt B"),
            (".SUBCKT A a\nX1 a A\n.ENDS\n", "t: instance X1 in A: A instantiates itself"),
            (".SUBCKT B b c\n.ENDS\n.SUBCKT A a\nX1 a B\n.ENDS\n", "t: instance X1 in A: 1 nodes, but B has 2 ports"),
        ];
        for (text, message) in cases {
            let n = parse_cdl(text, "t").unwrap();
            assert_eq!(flatten_extracted(&n, "A").unwrap_err().to_string(), message);
        }
        let chain: String = (0..100).map(|i| format!(".SUBCKT S{i} a\nX1 a S{}\n.ENDS\n", i + 1)).collect();
        let n = parse_cdl(&format!("{chain}.SUBCKT S100 a\n.ENDS\n"), "t").unwrap();
        let message = flatten_extracted(&n, "S0").unwrap_err().to_string();
        assert_eq!(message, "t: instance X1 in S63: subckts nest deeper than 64 levels");
        let n = parse_cdl(".SUBCKT A a\n.ENDS\n", "t").unwrap();
        assert_eq!(flatten_extracted(&n, "Z").unwrap_err().to_string(), "t: no subckt Z");
    }

    #[test]
    fn kit_dffhqnx1_flattens() {
        let flat = flatten_extracted(kit_extracted_r(), "DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(flat.ports, ["VSS", "VDD", "CLK", "D", "QN"]);
        assert_eq!(flat.devices.len(), 24);
        let total: f64 = flat.capacitors.iter().map(|c| c.farads).sum();
        assert!(total > 0.0, "{total}");
        assert!(!flat.resistors.is_empty());
        let nodes = flat.capacitors.iter().flat_map(|c| [&c.a, &c.b]);
        assert!(nodes.clone().all(|n| n != "vss"));
        assert!(nodes.clone().any(|n| n == "VSS"));
        // Device terminals are the cell's own nodes, never inside a parasitic subckt.
        assert!(flat.devices.iter().all(|d| !d.gate.contains(SEPARATOR)));
    }

    #[test]
    fn every_kit_cell_flattens() {
        let n = kit_extracted_r();
        let cells = n.subckts.iter().filter(|s| !s.name.starts_with("PM_"));
        let mut count = 0;
        for cell in cells {
            let flat = flatten_extracted(n, &cell.name).unwrap();
            assert!(!flat.devices.is_empty(), "{}", cell.name);
            count += 1;
        }
        assert_eq!(count, 208);
    }
}
