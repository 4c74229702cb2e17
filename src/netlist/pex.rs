//! The kit's Calibre xACT extracted netlists, `asap7sc7p5t_28_<flavour>.sp`: per cell a series
//! of `PM_<cell>%<net>` parasitic subckts, then the cell subckt with devices, `x_PM_..`
//! instances and `cc_..` coupling capacitors.

use std::path::Path;

use anyhow::Context;

use super::reader::{parse, Dialect};
use super::{Netlist, NetlistError};

const EXTRACTED: Dialect = Dialect { elements: "mxcr", expected: "a device, instance, capacitor or resistor line" };

/// Parses extracted-netlist text; `file` names it in messages.
pub fn parse_extracted(text: &str, file: &str) -> Result<Netlist, NetlistError> {
    parse(text, file, EXTRACTED)
}

/// Reads and parses an extracted netlist.
pub fn read_extracted(path: impl AsRef<Path>) -> anyhow::Result<Netlist> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(parse_extracted(&text, &super::file_name(path))?)
}

#[cfg(test)]
pub(crate) mod tests {
    use std::sync::OnceLock;

    use super::*;
    use crate::kit::{Flavour, Kit};

    /// The kit's R extracted netlist, read once for all tests.
    pub(crate) fn kit_extracted_r() -> &'static Netlist {
        static NETLIST: OnceLock<Netlist> = OnceLock::new();
        NETLIST.get_or_init(|| {
            let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
            read_extracted(kit.extracted(Flavour::R).unwrap()).unwrap()
        })
    }

    /// A cut-down cell in the kit's layout.
    pub(crate) const SMALL: &str = "\
* Design: INV
.subckt PM_INV%A vss 3 1
c1 1 vss 0.5f $X=0.081 $Y=0.1245
r1 3 1 2.5 $w=1.3e-08 $l=8.3e-09 $layer=M1 $X=0.08
+ $Y=0.16 $X2=0.081 $Y2=0.1517
.ends

*
.subckt INV VSS VDD A Y
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.189
x_PM_INV%A vss N_M0_g N_A_1
+ PM_INV%A
x_PM_INV%A2 vss N_M1_g N_A_1 PM_INV%A
cc_1 N_A_1 Y 9.44826e-20 $X=0.4175 $Y=0.0675
.ends
*
";

    #[test]
    fn small_cell() {
        let n = parse_extracted(SMALL, "inv.sp").unwrap();
        let inv = n.require("INV").unwrap();
        assert_eq!(inv.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!((inv.devices.len(), inv.instances.len(), inv.capacitors.len()), (2, 2, 1));
        assert_eq!(inv.instances[0].nodes, ["vss", "N_M0_g", "N_A_1"]);
        assert_eq!(n.require("PM_INV%A").unwrap().resistors[0].ohms, 2.5);
    }

    #[test]
    fn malformed_extracted_lines_are_located() {
        let text = SMALL.replace("cc_1 N_A_1 Y 9.44826e-20", "cc_1 N_A_1 Y 9..4f");
        let err = parse_extracted(&text, "inv.sp").unwrap_err().to_string();
        assert_eq!(err, "inv.sp line 17: expected a value in farads, found `9..4f`");
        let text = SMALL.replace("+ $Y=0.189", "+ nfin=3");
        let err = parse_extracted(&text, "inv.sp").unwrap_err().to_string();
        assert_eq!(err, "inv.sp line 13: expected each parameter only once, found `nfin=3`");
    }

    #[test]
    fn kit_extracted_dffhqnx1() {
        let n = kit_extracted_r();
        let dff = n.require("DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(dff.ports, ["VSS", "VDD", "CLK", "D", "QN"]);
        assert_eq!(dff.devices.len(), 24);
        assert!(dff.devices.iter().all(|d| d.l == 2e-8 && d.nfin >= 1));
        assert!(!dff.instances.is_empty() && !dff.capacitors.is_empty());
        assert!(n.get("PM_DFFHQNx1_ASAP7_75t_R%CLK").is_some());
    }
}
