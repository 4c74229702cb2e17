//! Tests against the installed kit's Liberty files, read in place.

use std::path::PathBuf;

use super::*;
use crate::kit::{Corner, Flavour, Kit};

/// The seven cells the project characterises, without their `_ASAP7_75t_<flavour>` suffix.
const CELLS: [&str; 7] = [
    "DFFHQNx1",
    "DFFLQNx1",
    "SDFHx2",
    "DFFASRHQNx1",
    "DHLx1",
    "DLLx2",
    "ICGx1",
];

/// Attributes that hold Liberty boolean expressions.
const EXPRESSIONS: [&str; 9] = [
    "when",
    "function",
    "next_state",
    "clocked_on",
    "enable",
    "data_in",
    "clear",
    "preset",
    "state_function",
];

fn kit() -> Kit {
    Kit::from_env().expect("the ASAP7 kit must be installed for the tests")
}

/// The plain-text `.lib` files of the kit's NLDM folder, sorted; `seq` picks the SEQ ones or the others.
fn plain_libs(seq: bool) -> Vec<PathBuf> {
    let dir = kit().nldm;
    let mut libs: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| {
            let name = p.file_name().unwrap().to_str().unwrap();
            name.ends_with(".lib") && name.starts_with("asap7sc7p5t_SEQ_") == seq
        })
        .collect();
    libs.sort();
    libs
}

fn r_tt() -> Library {
    read_liberty(kit().seq_liberty(Flavour::R, Corner::TT).unwrap()).unwrap()
}

/// `DFFHQNx1` → `DFFHQNx1_ASAP7_75t_R` (or `_L`, `_SL`, `_SRAM`), as named in `lib`.
fn cell<'l>(lib: &'l Library, base: &str) -> &'l Cell {
    let prefix = format!("{base}_ASAP7_75t_");
    let found = lib
        .cells
        .iter()
        .find(|c| c.name.strip_prefix(&prefix).is_some_and(|s| !s.contains('_')));
    found.unwrap_or_else(|| panic!("{base} not in {}", lib.header.name))
}

fn when_states<'c>(cell: &'c Cell, pg_pin: &str) -> Vec<&'c str> {
    let on_pin = cell
        .leakage_power
        .iter()
        .filter(|l| l.related_pg_pin.as_deref() == Some(pg_pin));
    on_pin.filter_map(|l| l.when.as_deref()).collect()
}

#[test]
fn every_seq_file_reads_completely() {
    let libs = plain_libs(true);
    assert_eq!(libs.len(), 12, "RVT/LVT/SLVT/SRAM x TT/SS/FF");
    for path in libs {
        let lib = read_liberty(&path).unwrap();
        assert_eq!(path.file_stem().unwrap().to_str(), Some(lib.header.name.as_str()));
        assert_eq!(lib.cells.len(), 33, "{}", path.display());
        for base in CELLS {
            cell(&lib, base);
        }
    }
}

#[test]
fn other_plain_text_libs_parse() {
    let libs = plain_libs(false);
    assert!(libs.len() >= 40, "FAKE DFF and fakeram libraries: {}", libs.len());
    for path in libs {
        let lib = read_liberty(&path).unwrap();
        assert!(!lib.cells.is_empty(), "{}", path.display());
    }
}

#[test]
fn r_tt_header() {
    let h = r_tt().header;
    assert_eq!(h.name, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123");
    assert_eq!(
        h.leakage_power_unit,
        Some(PowerUnit {
            text: "1pW".into(),
            watts: 1e-12
        })
    );
    assert_eq!(
        h.capacitive_load_unit,
        Some(CapacitiveLoadUnit {
            value: 1.0,
            unit: "ff".into()
        })
    );
    assert_eq!(
        (
            h.time_unit.as_deref(),
            h.voltage_unit.as_deref(),
            h.current_unit.as_deref(),
            h.pulling_resistance_unit.as_deref()
        ),
        (Some("1ps"), Some("1V"), Some("1mA"), Some("1kohm"))
    );
    assert_eq!(
        h.voltage_map[0],
        VoltageMap {
            name: "VDD".into(),
            voltage: 0.7
        }
    );
    assert_eq!(
        h.voltage_map.iter().map(|v| v.name.as_str()).collect::<Vec<_>>(),
        ["VDD", "VSS", "GND"]
    );
    assert_eq!(
        (h.nom_process, h.nom_temperature, h.nom_voltage),
        (Some(1.0), Some(25.0), Some(0.7))
    );
    assert_eq!(
        h.operating_conditions,
        [OperatingConditions {
            name: "PVT_0P7V_25C".into(),
            process: Some(1.0),
            temperature: Some(25.0),
            voltage: Some(0.7)
        }]
    );
    assert_eq!(h.default_operating_conditions.as_deref(), Some("PVT_0P7V_25C"));
    let names = |groups: &[Group]| groups.iter().map(|g| g.names.join(",")).collect::<Vec<_>>();
    assert_eq!(
        names(&h.lu_table_templates),
        [
            "constraint_template_7x7",
            "delay_template_7x7",
            "mpw_constraint_template_7x7",
            "waveform_template_name"
        ]
    );
    assert_eq!(
        names(&h.power_lut_templates),
        ["passive_power_template_7x1", "power_template_7x7"]
    );
}

#[test]
fn dffhqnx1_r_tt() {
    let lib = r_tt();
    let c = lib.cell("DFFHQNx1_ASAP7_75t_R").unwrap();
    assert_eq!(c.area, Some(0.2916));
    assert_eq!(c.cell_leakage_power, None);
    let pg: Vec<_> = c
        .pg_pins
        .iter()
        .map(|p| (p.name.as_str(), p.pg_type.as_deref()))
        .collect();
    assert_eq!(pg, [("VDD", Some("primary_power")), ("VSS", Some("primary_ground"))]);
    assert_eq!(
        c.pins.iter().map(|p| p.name.as_str()).collect::<Vec<_>>(),
        ["QN", "CLK", "D"]
    );
    let clk = c.pin("CLK").unwrap();
    assert!(clk.clock && clk.direction == Some(Direction::Input));
    assert_eq!(clk.capacitance, Some(0.474736));
    let d = c.pin("D").unwrap();
    assert!(!d.clock && d.direction == Some(Direction::Input));
    let qn = c.pin("QN").unwrap();
    assert_eq!(
        (qn.direction, qn.function.as_deref()),
        (Some(Direction::Output), Some("IQN"))
    );
    assert_eq!(
        (qn.related_power_pin.as_deref(), qn.related_ground_pin.as_deref()),
        (Some("VDD"), Some("VSS"))
    );
    let ff = c.ff.as_ref().unwrap();
    assert_eq!(ff.names, ["IQN", "IQNN"]);
    // The state variable is IQN, so next_state is the complement of D.
    assert_eq!(
        (ff.clocked_on.as_deref(), ff.next_state.as_deref()),
        (Some("CLK"), Some("!D"))
    );
    assert!(c.latch.is_none() && c.statetable.is_none());
    // 8 conditioned + 1 default per pg pin; every VSS group is 0.
    assert_eq!(c.leakage_power.len(), 18);
    let vdd = when_states(c, "VDD");
    assert_eq!(vdd.len(), 8);
    assert_eq!(vdd[0], "(CLK * D * !QN)");
    assert_eq!(c.leakage_power[0].value, 192.231);
    let default = c
        .leakage_power
        .iter()
        .find(|l| l.when.is_none() && l.related_pg_pin.as_deref() == Some("VDD"));
    assert_eq!(default.map(|l| l.value), Some(229.737));
    assert!(c
        .leakage_power
        .iter()
        .filter(|l| l.related_pg_pin.as_deref() == Some("VSS"))
        .all(|l| l.value == 0.0));
}

#[test]
fn icgx1_r_tt() {
    let lib = r_tt();
    let c = lib.cell("ICGx1_ASAP7_75t_R").unwrap();
    assert_eq!(
        c.clock_gating_integrated_cell.as_deref(),
        Some("latch_posedge_precontrol")
    );
    assert!(c.ff.is_none() && c.latch.is_none());
    let table = c.statetable.as_ref().unwrap();
    assert_eq!(
        (table.inputs.join(" "), table.internal_nodes.join(" ")),
        ("CLK ENA SE".to_string(), "IQ".to_string())
    );
    let rows: Vec<String> = table
        .rows
        .iter()
        .map(|r| {
            format!(
                "{} : {} : {}",
                r.inputs.join(" "),
                r.current.join(" "),
                r.next.join(" ")
            )
        })
        .collect();
    assert_eq!(
        rows,
        [
            "L L L : - : L",
            "L L H : - : H",
            "L H L : - : H",
            "L H H : - : H",
            "H - - : - : N"
        ]
    );
    let iq = c.pin("IQ").unwrap();
    assert_eq!(
        (iq.direction, iq.internal_node.as_deref()),
        (Some(Direction::Internal), Some("IQ"))
    );
    let gclk = c.pin("GCLK").unwrap();
    assert_eq!(
        (gclk.direction, gclk.function.as_deref()),
        (Some(Direction::Output), None)
    );
    assert_eq!(gclk.state_function.as_deref(), Some("CLK & IQ"));
    assert!(gclk.clock_gate_out_pin);
    assert!(c.pin("CLK").unwrap().clock && c.pin("CLK").unwrap().clock_gate_clock_pin);
    assert!(c.pin("ENA").unwrap().clock_gate_enable_pin);
    assert!(c.pin("SE").unwrap().clock_gate_test_pin);
    // GCLK = CLK * IQ cannot be high while CLK is low: 8 states with CLK, 4 without.
    let vdd = when_states(c, "VDD");
    assert_eq!(vdd.len(), 12);
    let impossible = Expr::parse("!CLK * GCLK").unwrap();
    assert!(vdd
        .iter()
        .all(
            |w| Expr::and(vec![Expr::parse(w).unwrap(), impossible.clone()]).equivalent(&Expr::Const(false))
                == Some(true)
        ));
}

#[test]
fn seven_cells_have_the_same_storage_and_states_in_every_file() {
    // (cell, pins in file order, when-states on VDD)
    let expected = [
        ("DFFHQNx1", "QN CLK D", 8),
        ("DFFLQNx1", "QN CLK D", 8),
        ("SDFHx2", "QN CLK D SE SI", 32),
        ("DFFASRHQNx1", "QN CLK D RESETN SETN", 20),
        ("DHLx1", "Q CLK D", 6),
        ("DLLx2", "Q CLK D", 6),
        ("ICGx1", "IQ GCLK CLK ENA SE", 12),
    ];
    for path in plain_libs(true) {
        let lib = read_liberty(&path).unwrap();
        for (base, pins, states) in expected {
            let c = cell(&lib, base);
            let names: Vec<&str> = c.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(names.join(" "), pins, "{}", c.name);
            assert_eq!(when_states(c, "VDD").len(), states, "{}", c.name);
            assert_eq!(when_states(c, "VSS"), when_states(c, "VDD"), "{}", c.name);
            assert_eq!(
                c.leakage_power.len(),
                2 * states + 2,
                "{}: one default group per pg pin",
                c.name
            );
            let storage = (c.ff.is_some(), c.latch.is_some(), c.statetable.is_some());
            let want = match base {
                "DHLx1" | "DLLx2" => (false, true, false),
                "ICGx1" => (false, false, true),
                _ => (true, false, false),
            };
            assert_eq!(storage, want, "{}", c.name);
        }
    }
}

fn collect_expressions<'g>(g: &'g Group, out: &mut Vec<(&'g str, usize)>) {
    for a in &g.attributes {
        if let AttributeValue::Simple(v) = &a.value {
            if EXPRESSIONS.contains(&a.name.as_str()) {
                out.push((&v.text, a.line));
            }
        }
    }
    g.groups.iter().for_each(|sub| collect_expressions(sub, out));
}

#[test]
fn every_expression_round_trips() {
    for path in plain_libs(true) {
        let text = std::fs::read_to_string(&path).unwrap();
        let tree = parse_group_tree(&text, &path.display().to_string()).unwrap();
        let mut found = Vec::new();
        collect_expressions(&tree, &mut found);
        assert!(found.len() > 2000, "{}: {}", path.display(), found.len());
        for (text, line) in found {
            let e = Expr::parse(text).unwrap_or_else(|err| panic!("{}:{line}: {err}", path.display()));
            let again = Expr::parse(&e.to_string()).unwrap();
            assert_eq!(again, e, "{text}");
            assert_eq!(again.equivalent(&e), Some(true), "{text}");
        }
    }
}

/// One sequential library of the kit parsed whole: every cell group of the text is a cell of
/// the library, and every cell's pins are read. (How fast the parser is, and that its time
/// grows linearly with the text, is `make bench-liberty`'s: a benchmark prints measured ratios,
/// a test asserts no time.)
#[test]
fn parsing_one_seq_file_reads_every_cell() {
    let path = kit().seq_liberty(Flavour::R, Corner::TT).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    let lib = parse_liberty(&text, "R TT").unwrap();
    let groups = text.lines().filter(|l| l.trim_start().starts_with("cell (") || l.trim_start().starts_with("cell(")).count();
    eprintln!("parsed {} ({} lines, {} bytes): {} cells", lib.header.name, text.lines().count(), text.len(), lib.cells.len());
    assert_eq!(lib.cells.len(), groups, "cell groups in the text");
    assert!(lib.cells.len() >= 7 && lib.cells.iter().all(|c| !c.pins.is_empty()), "{}", lib.cells.len());
}
