//! ngspice-ready subckt text: devices named `N..` (ngspice requires OSDI instances to start with
//! `N`), `w=` dropped (BSIM-CMG takes `nfin`), `%` replaced by `_`, annotations and `+` lines gone;
//! in extracted netlists, nodes joined by the extractor's 10 µOhm resistors merged ([`SHORT_OHMS`]).

use std::collections::HashMap;
use std::fmt::Write;

use super::flatten::child;
use super::{Netlist, NetlistError, Subckt};

/// A name as ngspice gets it: `%` (in the kit's `PM_<cell>%<net>` names) becomes `_`.
pub fn ngspice_name(name: &str) -> String {
    name.replace('%', "_")
}

/// The ngspice name of device `name`: its leading `M` replaced by `N` (`MM4` -> `NM4`, `M0` -> `N0`).
pub fn ngspice_device_name(name: &str) -> String {
    format!("N{}", ngspice_name(name.strip_prefix(['M', 'm']).unwrap_or(name)))
}

fn nodes<'a>(names: impl IntoIterator<Item = &'a String>) -> String {
    names.into_iter().map(|n| format!(" {}", ngspice_name(n))).collect()
}

/// One subckt as ngspice text, ports in the subckt's own order.
pub fn to_ngspice_subckt(s: &Subckt) -> String {
    let name = ngspice_name(&s.name);
    let mut out = format!(".subckt {name}{}\n", nodes(&s.ports));
    // Writing to a String cannot fail.
    for d in &s.devices {
        let terminals = nodes([&d.drain, &d.gate, &d.source, &d.bulk]);
        let _ = writeln!(out, "{}{terminals} {} l={:e} nfin={}", ngspice_device_name(&d.name), d.model, d.l, d.nfin);
    }
    for x in &s.instances {
        let _ = writeln!(out, "{}{} {}", ngspice_name(&x.name), nodes(&x.nodes), ngspice_name(&x.subckt));
    }
    for c in &s.capacitors {
        let _ = writeln!(out, "{}{} {:e}", ngspice_name(&c.name), nodes([&c.a, &c.b]), c.farads);
    }
    for r in &s.resistors {
        let _ = writeln!(out, "{}{} {:e}", ngspice_name(&r.name), nodes([&r.a, &r.b]), r.ohms);
    }
    let _ = writeln!(out, ".ends {name}");
    out
}

/// `subckt` and everything it instantiates, children before parents.
fn with_children<'a>(
    netlist: &'a Netlist,
    subckt: &'a Subckt,
    stack: &mut Vec<&'a str>,
    out: &mut Vec<&'a Subckt>,
) -> Result<(), NetlistError> {
    stack.push(&subckt.name);
    for instance in &subckt.instances {
        let sub = child(netlist, subckt, instance, stack)?;
        if !out.iter().any(|s| std::ptr::eq(*s, sub)) {
            with_children(netlist, sub, stack, out)?;
        }
    }
    stack.pop();
    out.push(subckt);
    Ok(())
}

/// Cell `cell` of an extracted netlist as ngspice text: the `PM_` subckts it uses, then the cell
/// itself with its ports in the extracted netlist's order (which differs from the CDL's).
pub fn extracted_to_ngspice(netlist: &Netlist, cell: &str) -> Result<String, NetlistError> {
    let mut used = Vec::new();
    with_children(netlist, netlist.require(cell)?, &mut Vec::new(), &mut used)?;
    let mut seen: HashMap<String, &str> = HashMap::new();
    for s in &used {
        if let Some(first) = seen.insert(ngspice_name(&s.name).to_ascii_lowercase(), &s.name) {
            let (first, second) = (first.to_string(), s.name.clone());
            return Err(NetlistError::NameClash { file: netlist.file.clone(), first, second });
        }
    }
    let mut out = format!("* {} from {}\n", netlist.require(cell)?.name, netlist.file);
    for s in without_shorts(netlist, &used)? {
        out.push_str(&to_ngspice_subckt(&s));
    }
    Ok(out)
}

/// Resistors of at most this many ohms are written as the connections they stand for. The kit's
/// extracted netlists join some nodes with 10 µOhm resistors (251 per flavour; the next smallest
/// is 31 mOhm), 1e5 S in the matrix. With `.options klu` the one in ICGx1's net `5` (the NOR of
/// ENA and SE, high with ENA=0 SE=0) stopped every seven-load transient of CLK fall with ENA=0
/// SE=0 with "timestep too small" in the static hold (Newton failing to converge, step cut by 8
/// again and again); merged, the deck runs with 3 rejected steps. A DHLx1 deck took 9x the
/// Newton iterations with its three. Delays with and without agree to 1e-5 (relative).
pub const SHORT_OHMS: f64 = 1e-3;

/// `used` (children before parents) with the nodes joined by resistors of at most
/// [`SHORT_OHMS`] merged and those resistors dropped. An internal node takes the name of the
/// port (or else of the first node) it is joined to; two ports joined inside a subckt keep their
/// names and are joined in the parent instead, by merging the nets there.
fn without_shorts(netlist: &Netlist, used: &[&Subckt]) -> Result<Vec<Subckt>, NetlistError> {
    fn root(up: &HashMap<String, String>, n: &str) -> String {
        let mut r = n.to_ascii_lowercase();
        while let Some(p) = up.get(&r).filter(|p| **p != r) {
            r = p.clone();
        }
        r
    }
    fn join(up: &mut HashMap<String, String>, a: &str, b: &str) {
        let (ra, rb) = (root(up, a), root(up, b));
        up.insert(rb, ra);
    }
    // per subckt (lower case): pairs of port positions joined inside it
    let mut joined: HashMap<String, Vec<(usize, usize)>> = HashMap::new();
    let mut out = Vec::new();
    for s in used {
        let mut up: HashMap<String, String> = HashMap::new();
        for r in s.resistors.iter().filter(|r| r.ohms <= SHORT_OHMS) {
            join(&mut up, &r.a, &r.b);
        }
        for x in &s.instances {
            for &(i, j) in joined.get(&x.subckt.to_ascii_lowercase()).map_or(&[][..], |v| v) {
                join(&mut up, &x.nodes[i], &x.nodes[j]);
            }
        }
        if up.is_empty() {
            out.push((*s).clone());
            continue;
        }
        // names: ports keep theirs; other nodes take the first port, else the first node, of their set
        let mut name: HashMap<String, String> = HashMap::new();
        let mut pairs = Vec::new();
        for (j, p) in s.ports.iter().enumerate() {
            let r = root(&up, p);
            match s.ports.iter().position(|q| root(&up, q) == r) {
                Some(i) if i < j => pairs.push((i, j)),
                _ => {
                    name.insert(r, p.clone());
                }
            }
        }
        let order = s.devices.iter().flat_map(|d| [&d.drain, &d.gate, &d.source, &d.bulk]);
        let order = order.chain(s.instances.iter().flat_map(|x| &x.nodes));
        let order = order.chain(s.capacitors.iter().flat_map(|c| [&c.a, &c.b]));
        for n in order.chain(s.resistors.iter().flat_map(|r| [&r.a, &r.b])) {
            let r = root(&up, n);
            name.entry(r).or_insert_with(|| n.clone());
        }
        let rename = |n: &String| -> String {
            let lower = n.to_ascii_lowercase();
            let merged = up.contains_key(&lower) || up.values().any(|v| *v == lower);
            if !merged || s.ports.iter().any(|p| p.eq_ignore_ascii_case(n)) {
                return n.clone();
            }
            name[&root(&up, n)].clone()
        };
        let mut t = (*s).clone();
        for d in &mut t.devices {
            for n in [&mut d.drain, &mut d.gate, &mut d.source, &mut d.bulk] {
                *n = rename(n);
            }
        }
        for x in &mut t.instances {
            x.nodes = x.nodes.iter().map(rename).collect();
        }
        for c in &mut t.capacitors {
            (c.a, c.b) = (rename(&c.a), rename(&c.b));
        }
        t.resistors.retain(|r| r.ohms > SHORT_OHMS);
        for r in &mut t.resistors {
            (r.a, r.b) = (rename(&r.a), rename(&r.b));
        }
        // the cell's own ports are wired by the deck, which knows them apart
        if let Some(&(i, j)) = pairs.first().filter(|_| used.last().is_some_and(|top| std::ptr::eq(*top, *s))) {
            let (a, b) = (s.ports[i].clone(), s.ports[j].clone());
            return Err(NetlistError::ShortedPorts { file: netlist.file.clone(), cell: s.name.clone(), a, b });
        }
        joined.insert(s.name.to_ascii_lowercase(), pairs);
        out.push(t);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::super::pex::tests::{kit_extracted_r, SMALL};
    use super::super::{parse_cdl, parse_extracted};
    use super::*;

    #[test]
    fn device_names() {
        assert_eq!(ngspice_device_name("MM4"), "NM4");
        assert_eq!(ngspice_device_name("M0"), "N0");
        assert_eq!(ngspice_device_name(""), "N");
    }

    #[test]
    fn cdl_subckt() {
        let n =
            parse_cdl(".SUBCKT INV A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt w=54n l=20n nfin=2\n.ENDS\n", "t").unwrap();
        let text = to_ngspice_subckt(&n.subckts[0]);
        assert_eq!(text, ".subckt INV A Y VDD VSS\nNM1 Y A VSS VSS nmos_rvt l=2e-8 nfin=2\n.ends INV\n");
    }

    #[test]
    fn small_extracted_cell() {
        let n = parse_extracted(SMALL, "inv.sp").unwrap();
        let text = extracted_to_ngspice(&n, "INV").unwrap();
        let expected = "\
* INV from inv.sp
.subckt PM_INV_A vss 3 1
c1 1 vss 5e-16
r1 3 1 2.5e0
.ends PM_INV_A
.subckt INV VSS VDD A Y
N0 Y N_M0_g VSS VSS nmos_rvt l=2e-8 nfin=2
N1 Y N_M1_g VDD VDD pmos_rvt l=2e-8 nfin=2
x_PM_INV_A vss N_M0_g N_A_1 PM_INV_A
x_PM_INV_A2 vss N_M1_g N_A_1 PM_INV_A
cc_1 N_A_1 Y 9.44826e-20
.ends INV
";
        assert_eq!(text, expected);
    }

    #[test]
    fn shorts_merge_nodes_and_join_ports_in_the_parent() {
        let text = "\
.SUBCKT PM_T%A vss 1 2 3
r1 1 4 2.0
r2 4 5 1e-05
c1 5 vss 1f
r3 2 3 1e-05
.ENDS
.SUBCKT T VSS A Y
X0 vss N_1 N_2 N_3 PM_T%A
MM0 Y N_2 VSS VSS nmos_rvt l=20n nfin=1
MM1 Y N_3 VSS VSS nmos_rvt l=20n nfin=1
cc_1 N_3 Y 1e-19
r9 A N_1 3.0
.ENDS
";
        let n = parse_extracted(text, "t").unwrap();
        let expected = "\
* T from t
.subckt PM_T_A vss 1 2 3
c1 5 vss 1e-15
r1 1 5 2e0
.ends PM_T_A
.subckt T VSS A Y
NM0 Y N_2 VSS VSS nmos_rvt l=2e-8 nfin=1
NM1 Y N_2 VSS VSS nmos_rvt l=2e-8 nfin=1
X0 vss N_1 N_2 N_2 PM_T_A
cc_1 N_2 Y 1e-19
r9 A N_1 3e0
.ends T
";
        assert_eq!(extracted_to_ngspice(&n, "T").unwrap(), expected);
        let shorted = ".SUBCKT T A Y\nr1 A Y 1e-05\n.ENDS\n";
        let err = extracted_to_ngspice(&parse_extracted(shorted, "t").unwrap(), "T").unwrap_err().to_string();
        assert_eq!(err, "t: ports A and Y of T are joined by a resistor of at most 1 mOhm");
    }

    #[test]
    fn kit_icgx1_has_no_short_left() {
        let n = kit_extracted_r();
        let text = extracted_to_ngspice(n, "ICGx1_ASAP7_75t_R").unwrap();
        let ohms = |l: &str| l.split_whitespace().nth(3).and_then(|v| v.parse::<f64>().ok());
        let resistors: Vec<f64> = text.lines().filter(|l| l.starts_with('r')).filter_map(ohms).collect();
        assert!(resistors.iter().all(|&r| r > SHORT_OHMS), "a short is left");
        // the short in the NOR's net (two ports of its PM_ subckt) joins the cell's nets there
        assert!(text.contains(" N_5_11 N_5_11 N_5_14 "), "{text}");
        assert!(!text.contains("N_5_3 "));
    }

    #[test]
    fn every_kit_cell_converts_with_its_shorts_merged() {
        let kit = crate::kit::Kit::from_env().unwrap();
        for flavour in crate::kit::Flavour::ALL {
            let n = super::super::read_extracted(kit.extracted(flavour).unwrap()).unwrap();
            let cells: Vec<&str> = n.subckts.iter().map(|s| s.name.as_str()).filter(|s| !s.starts_with("PM_")).collect();
            assert!(cells.len() > 100);
            for cell in cells {
                let text = extracted_to_ngspice(&n, cell).unwrap_or_else(|e| panic!("{cell}: {e}"));
                assert!(!text.lines().any(|l| l.starts_with('r') && l.ends_with(" 1e-5")), "{cell}");
            }
        }
    }

    #[test]
    fn clashing_names_are_errors() {
        let text = ".SUBCKT P%1 a\n.ENDS\n.SUBCKT P_1 a\n.ENDS\n.SUBCKT T a\nX1 a P%1\nX2 a P_1\n.ENDS\n";
        let n = parse_extracted(text, "t").unwrap();
        assert_eq!(
            extracted_to_ngspice(&n, "T").unwrap_err().to_string(),
            "t: subckts P%1 and P_1 get the same ngspice name"
        );
    }

    #[test]
    fn kit_dffhqnx1_text_is_clean() {
        let n = kit_extracted_r();
        let text = extracted_to_ngspice(n, "DFFHQNx1_ASAP7_75t_R").unwrap();
        assert!(!text.contains('%') && !text.contains("$X") && !text.contains('$'));
        assert!(!text.lines().any(|l| l.starts_with('+') || l.contains(" w=") || l.contains(" W=")));
        assert!(text.contains(".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN\n"));
        let pm_count = n.require("DFFHQNx1_ASAP7_75t_R").unwrap().instances.len();
        assert_eq!(text.matches(".subckt ").count(), pm_count + 1);
        assert_eq!(text.lines().filter(|l| l.starts_with('N')).count(), 24);
    }
}
