//! ngspice-ready subckt text: devices named `N..` (ngspice requires OSDI instances to start with
//! `N`), `w=` dropped (BSIM-CMG takes `nfin`), `%` replaced by `_`, annotations and `+` lines gone.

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
    for s in used {
        out.push_str(&to_ngspice_subckt(s));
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
