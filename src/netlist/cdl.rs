//! The kit's schematic netlists, `asap7sc7p5t_28_<flavour>.cdl`.

use std::path::Path;

use anyhow::Context;

use super::reader::{parse, Dialect};
use super::{Netlist, NetlistError};

const CDL: Dialect = Dialect { elements: "mx", expected: "a device or instance line" };

/// Parses CDL text; `file` names it in messages.
pub fn parse_cdl(text: &str, file: &str) -> Result<Netlist, NetlistError> {
    parse(text, file, CDL)
}

/// Reads and parses a CDL file.
pub fn read_cdl(path: impl AsRef<Path>) -> anyhow::Result<Netlist> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(parse_cdl(&text, &super::file_name(path))?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Flavour, Kit, MosType};

    fn kit_cdl(flavour: Flavour) -> Netlist {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        read_cdl(kit.cdl(flavour).unwrap()).unwrap()
    }

    #[test]
    fn cdl_rejects_parasitics() {
        let err = parse_cdl(".SUBCKT A a\nC1 a 0 1f\n.ENDS\n", "x.cdl").unwrap_err();
        assert_eq!(err.to_string(), "x.cdl line 2: expected a device or instance line, found `C1 a 0 1f`");
    }

    #[test]
    fn kit_dffhqnx1_rvt() {
        let cdl = kit_cdl(Flavour::R);
        let dff = cdl.require("DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(dff.ports, ["CLK", "D", "QN", "VDD", "VSS"]);
        assert_eq!(dff.devices.len(), 24);
        for model in ["nmos_rvt", "pmos_rvt"] {
            assert_eq!(dff.devices.iter().filter(|d| d.model == model).count(), 12, "{model}");
        }
        let mm4 = dff.devices.iter().find(|d| d.name == "MM4").unwrap();
        assert_eq!((mm4.drain.as_str(), mm4.gate.as_str(), mm4.source.as_str()), ("MH", "clkn", "pd1"));
        assert_eq!(mm4.nfin, 3);
        assert!((mm4.l - 20e-9).abs() < 1e-15 * 20e-9);
        assert!(dff.instances.is_empty());
    }

    #[test]
    fn kit_flavours_hold_the_same_cells() {
        let netlists: Vec<(Flavour, Netlist)> = Flavour::ALL.iter().map(|&f| (f, kit_cdl(f))).collect();
        let base_names = |f: Flavour, n: &Netlist| -> Vec<String> {
            n.subckts.iter().map(|s| s.name.strip_suffix(f.cell_suffix()).unwrap_or("?").to_string()).collect()
        };
        let (f0, n0) = &netlists[0];
        assert!(n0.subckts.len() > 200);
        for (f, n) in &netlists {
            assert_eq!(base_names(*f, n), base_names(*f0, n0), "{f}");
            let models = [MosType::N.model_name(*f), MosType::P.model_name(*f)];
            for s in &n.subckts {
                assert!(s.devices.iter().all(|d| models.contains(&d.model)), "{}", s.name);
            }
            let dff = n.require(&format!("DFFHQNx1{}", f.cell_suffix())).unwrap();
            assert_eq!(dff.devices.len(), 24);
        }
    }
}
