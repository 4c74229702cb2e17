//! The planted faults' own edits (tests/faults): each changes what it says in the copy it is
//! given and nothing else, and refuses what it cannot find.

mod faults;

mod leakage {
    use super::faults::leakage::*;
    use jleak::kit::Flavour;
    use jleak::netlist::Device;

    const LIB: &str = "library (x) {\n  leakage_power_unit : \"1pW\";\n  cell (A) {\n    leakage_power () {\n      when : \"(!D)\";\n      value : 2;\n    }\n    leakage_power () {\n      when : \"(D)\";\n      value : 5;\n    }\n  }\n}\n";

    #[test]
    fn whens_swap_and_unit_grows() {
        let s = swap_whens(LIB, "t", "A", "(!D)", "(D)").unwrap();
        let lib = jleak::liberty::parse_liberty(&s, "t").unwrap();
        let c = lib.cell("A").unwrap();
        assert_eq!((c.leakage_power[0].when.as_deref(), c.leakage_power[0].value), (Some("(D)"), 2.0));
        assert!(swap_whens(LIB, "t", "A", "(!D)", "(E)").is_err());
        let u = unit_times_1000(LIB, "t").unwrap();
        assert_eq!(jleak::liberty::parse_liberty(&u, "t").unwrap().header.leakage_power_unit.unwrap().watts, 1e-9);
        let pair = extreme_pair(&jleak::liberty::parse_liberty(LIB, "t").unwrap(), "A").unwrap();
        assert_eq!(pair, (("(D)".to_string(), 5.0), ("(!D)".to_string(), 2.0)));
    }

    #[test]
    fn netlist_edits_touch_one_cell_only() {
        let cdl = ".SUBCKT B_ASAP7_75t_R A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1\n.ENDS\n.SUBCKT A_ASAP7_75t_R A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1\nMM2 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1\n.ENDS\n";
        let dev = Device {
            name: "MM1".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VSS".into(),
            bulk: "VSS".into(),
            model: "nmos_rvt".into(),
            l: 20e-9,
            nfin: 1,
            w: None,
        };
        let n = jleak::netlist::parse_cdl(&double_length(cdl, "A_ASAP7_75t_R", &dev).unwrap(), "t").unwrap();
        assert_eq!(n.get("A_ASAP7_75t_R").unwrap().devices[0].l, 40e-9);
        assert_eq!(n.get("B_ASAP7_75t_R").unwrap().devices[0].l, 20e-9);
        let s = jleak::netlist::parse_cdl(&rebind_models(cdl, "A_ASAP7_75t_R", Flavour::R, Flavour::SL).unwrap(), "t").unwrap();
        let models: Vec<&str> = s.get("A_ASAP7_75t_R").unwrap().devices.iter().map(|d| d.model.as_str()).collect();
        assert_eq!(models, ["nmos_slvt", "pmos_slvt"]);
        assert_eq!(s.get("B_ASAP7_75t_R").unwrap().devices[0].model, "nmos_rvt");
    }
}

mod timing {
    use super::faults::timing::*;
    use jleak::liberty::parse_group_tree;
    use jleak::timing::{kit_arcs, TimingArc};

    const LIB: &str = "library (x) {\n  cell (A) {\n    pin (Q) {\n      timing () {\n        related_pin : \"D\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (t) {\n          index_1 (\"1, 2\");\n          values (\"1, 2\");\n        }\n        cell_fall (t) {\n          index_1 (\"1, 2\");\n          values (\"3, 4\");\n        }\n      }\n    }\n  }\n}\n";

    fn arc(text: &str) -> TimingArc {
        kit_arcs(&parse_group_tree(text, "t").unwrap().groups[0]).unwrap().remove(0)
    }

    #[test]
    fn arc_edits() {
        let a = arc(LIB);
        let s = arc(&swap_rise_fall(LIB, "t", "A", &a).unwrap());
        assert_eq!(s.table("cell_rise").unwrap().values, vec![vec![3.0, 4.0]]);
        let k = arc(&scale_table(LIB, "t", "A", &a, "cell_fall", 1000.0).unwrap());
        assert_eq!(k.table("cell_fall").unwrap().values, vec![vec![3000.0, 4000.0]]);
        let f = arc(&set_sense(LIB, "t", "A", &a, flipped("positive_unate").unwrap()).unwrap());
        assert_eq!(f.timing_sense.as_deref(), Some("negative_unate"));
        assert!(swap_rise_fall(LIB, "t", "B", &a).is_err());
    }

    #[test]
    fn drivers_of_the_output_net() {
        let n = jleak::netlist::parse_extracted(
            ".subckt C VSS VDD A Y\nM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1\nM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1\nM2 N_M2_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=2\nx_PM_C%Y vss Y N_M0_d N_M1_d PM_C%Y\n.ends\n.subckt PM_C%Y VSS 1 2 3\nc1 1 VSS 1e-18\nr1 1 2 1\nr2 1 3 1\n.ends\n",
            "t",
        )
        .unwrap();
        let d = output_drivers(&n, "C", "Y", true).unwrap();
        assert_eq!(d.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["M0"]);
        assert_eq!(output_drivers(&n, "C", "Y", false).unwrap()[0].name, "M1");
    }
}
