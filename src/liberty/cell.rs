//! The typed view of a cell: pins, storage (ff, latch, statetable) and leakage.

use serde::Serialize;

use super::model::{text, Fields};
use super::tree::Group;
use super::LibertyError;

#[derive(Clone, Debug, Default, Serialize)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    pub cell_leakage_power: Option<f64>,
    pub pg_pins: Vec<PgPin>,
    /// `pin` groups directly in the cell; a group naming several pins gives one entry each.
    pub pins: Vec<Pin>,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    /// e.g. `latch_posedge_precontrol`.
    pub clock_gating_integrated_cell: Option<String>,
    pub statetable: Option<Statetable>,
    pub leakage_power: Vec<LeakagePower>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: Option<String>,
    pub voltage_name: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Pin {
    pub name: String,
    pub direction: Option<Direction>,
    pub function: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub clock: bool,
    pub clock_gate_clock_pin: bool,
    pub clock_gate_enable_pin: bool,
    pub clock_gate_test_pin: bool,
    pub clock_gate_out_pin: bool,
    pub internal_node: Option<String>,
    pub state_function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
}

/// `ff (IQ, IQN) { ... }`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Ff {
    pub names: Vec<String>,
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

/// `latch (IQ, IQN) { ... }`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Latch {
    pub names: Vec<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// `statetable ("CLK ENA SE", "IQ") { table : "L L L : - : L , ..."; }`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub internal_nodes: Vec<String>,
    pub rows: Vec<StatetableRow>,
}

/// One row `inputs : current internal values : next internal values`, as written (`L`, `H`, `-`, `N`, ...).
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StatetableRow {
    pub inputs: Vec<String>,
    pub current: Vec<String>,
    pub next: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct LeakagePower {
    pub when: Option<String>,
    pub value: f64,
    pub related_pg_pin: Option<String>,
}

impl Cell {
    pub(super) fn from_group(g: &Group, fields: &Fields) -> Result<Cell, LibertyError> {
        let mut pins = Vec::new();
        for pin in g.groups_of("pin") {
            for name in &pin.names {
                pins.push(Pin::from_group(name, pin, fields)?);
            }
        }
        let pg_pins = g
            .groups_of("pg_pin")
            .map(|p| {
                Ok(PgPin {
                    name: fields.single_name(p)?,
                    pg_type: text(p, "pg_type"),
                    voltage_name: text(p, "voltage_name"),
                })
            })
            .collect::<Result<_, _>>()?;
        let leakage_power = g
            .groups_of("leakage_power")
            .map(|l| {
                Ok(LeakagePower {
                    when: text(l, "when"),
                    value: fields
                        .number(l, "value")?
                        .ok_or_else(|| fields.error(l.line, "expected 'value' in leakage_power"))?,
                    related_pg_pin: text(l, "related_pg_pin"),
                })
            })
            .collect::<Result<_, _>>()?;
        let ff = at_most_one(g, "ff", fields)?.map(|f| Ff {
            names: f.names.clone(),
            clocked_on: text(f, "clocked_on"),
            next_state: text(f, "next_state"),
            clear: text(f, "clear"),
            preset: text(f, "preset"),
            clear_preset_var1: text(f, "clear_preset_var1"),
            clear_preset_var2: text(f, "clear_preset_var2"),
        });
        let latch = at_most_one(g, "latch", fields)?.map(|l| Latch {
            names: l.names.clone(),
            enable: text(l, "enable"),
            data_in: text(l, "data_in"),
            clear: text(l, "clear"),
            preset: text(l, "preset"),
        });
        let statetable = at_most_one(g, "statetable", fields)?
            .map(|s| Statetable::from_group(s, fields))
            .transpose()?;
        Ok(Cell {
            name: fields.single_name(g)?,
            area: fields.number(g, "area")?,
            cell_leakage_power: fields.number(g, "cell_leakage_power")?,
            pg_pins,
            pins,
            ff,
            latch,
            clock_gating_integrated_cell: text(g, "clock_gating_integrated_cell"),
            statetable,
            leakage_power,
        })
    }

    /// Name of the pg_pin of `pg_type` (`primary_power`, `primary_ground`); an error names the cell.
    pub fn pg_pin_of(&self, pg_type: &str) -> anyhow::Result<String> {
        self.pg_pins
            .iter()
            .find(|p| p.pg_type.as_deref() == Some(pg_type))
            .map(|p| p.name.clone())
            .ok_or_else(|| anyhow::anyhow!("cell {} has no {pg_type} pg_pin", self.name))
    }

    /// The pin called `name`.
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

fn at_most_one<'g>(g: &'g Group, kind: &'g str, fields: &Fields) -> Result<Option<&'g Group>, LibertyError> {
    let mut found = g.groups_of(kind);
    let first = found.next();
    match found.next() {
        Some(second) => Err(fields.error(
            second.line,
            format!("expected at most one '{kind}' group in '{}'", g.kind),
        )),
        None => Ok(first),
    }
}

impl Pin {
    fn from_group(name: &str, g: &Group, fields: &Fields) -> Result<Pin, LibertyError> {
        let direction = match g.simple("direction") {
            None => None,
            Some((v, line)) => Some(match v.text.as_str() {
                "input" => Direction::Input,
                "output" => Direction::Output,
                "inout" => Direction::Inout,
                "internal" => Direction::Internal,
                other => {
                    return Err(fields.error(
                        line,
                        format!("expected input, output, inout or internal, found '{other}'"),
                    ))
                }
            }),
        };
        Ok(Pin {
            name: name.to_string(),
            direction,
            function: text(g, "function"),
            capacitance: fields.number(g, "capacitance")?,
            rise_capacitance: fields.number(g, "rise_capacitance")?,
            fall_capacitance: fields.number(g, "fall_capacitance")?,
            clock: fields.flag(g, "clock")?,
            clock_gate_clock_pin: fields.flag(g, "clock_gate_clock_pin")?,
            clock_gate_enable_pin: fields.flag(g, "clock_gate_enable_pin")?,
            clock_gate_test_pin: fields.flag(g, "clock_gate_test_pin")?,
            clock_gate_out_pin: fields.flag(g, "clock_gate_out_pin")?,
            internal_node: text(g, "internal_node"),
            state_function: text(g, "state_function"),
            related_power_pin: text(g, "related_power_pin"),
            related_ground_pin: text(g, "related_ground_pin"),
        })
    }
}

impl Statetable {
    fn from_group(g: &Group, fields: &Fields) -> Result<Statetable, LibertyError> {
        let [inputs, internal] = g.names.as_slice() else {
            return Err(fields.error(g.line, "expected statetable (\"inputs\", \"internal nodes\")"));
        };
        let inputs: Vec<String> = inputs.split_whitespace().map(str::to_string).collect();
        let internal_nodes: Vec<String> = internal.split_whitespace().map(str::to_string).collect();
        let (table, line) = g
            .simple("table")
            .ok_or_else(|| fields.error(g.line, "expected 'table' in statetable"))?;
        let rows = table
            .text
            .split(',')
            .map(|row| {
                let parts: Vec<Vec<String>> = row
                    .split(':')
                    .map(|part| part.split_whitespace().map(str::to_string).collect())
                    .collect();
                match <[Vec<String>; 3]>::try_from(parts) {
                    Ok([ins, current, next])
                        if ins.len() == inputs.len()
                            && current.len() == internal_nodes.len()
                            && next.len() == internal_nodes.len() =>
                    {
                        Ok(StatetableRow {
                            inputs: ins,
                            current,
                            next,
                        })
                    }
                    _ => Err(fields.error(
                        line,
                        format!(
                            "expected statetable rows of {} inputs : {n} values : {n} values, found '{}'",
                            inputs.len(),
                            row.trim(),
                            n = internal_nodes.len()
                        ),
                    )),
                }
            })
            .collect::<Result<_, _>>()?;
        Ok(Statetable {
            inputs,
            internal_nodes,
            rows,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::super::parse_liberty;
    use super::*;

    const LIB: &str = r#"library (demo) {
  cell (ICG) {
    area : 0.26244
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    leakage_power () { value : 291.9; when : "(CLK * ENA * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0; related_pg_pin : VSS; }
    statetable ("CLK ENA", "IQ") { \
       table : "L L : - : L , \
                L H : - : H ,\
                H - : - : N "; }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
    pin (GCLK) { clock_gate_out_pin : true; direction : output; state_function : "CLK & IQ"; }
    pin (CLK) { clock : true; clock_gate_clock_pin : true; direction : input; capacitance : 2.1; }
    pin (A, B) { direction : input; related_power_pin : VDD; }
    latch (IQ, IQN) { data_in : "D"; enable : "!CLK"; }
  }
  cell (FF) {
    ff (IQN, IQNN) { clear : "!SETN"; clear_preset_var1 : L; clocked_on : "CLK"; next_state : "!D"; preset : "!RESETN"; }
  }
}
"#;

    #[test]
    fn cell_contents() {
        let lib = parse_liberty(LIB, "demo.lib").unwrap();
        let icg = lib.cell("ICG").unwrap();
        assert_eq!(icg.area, Some(0.26244));
        assert_eq!(
            icg.clock_gating_integrated_cell.as_deref(),
            Some("latch_posedge_precontrol")
        );
        assert_eq!(
            icg.pg_pins,
            [PgPin {
                name: "VDD".into(),
                pg_type: Some("primary_power".into()),
                voltage_name: Some("VDD".into())
            }]
        );
        assert_eq!(
            icg.leakage_power[0],
            LeakagePower {
                when: Some("(CLK * ENA * !GCLK)".into()),
                value: 291.9,
                related_pg_pin: Some("VDD".into())
            }
        );
        assert_eq!(icg.leakage_power[1].when, None);
        let table = icg.statetable.as_ref().unwrap();
        assert_eq!(
            (table.inputs.as_slice(), table.internal_nodes.as_slice()),
            (&["CLK".to_string(), "ENA".into()][..], &["IQ".to_string()][..])
        );
        assert_eq!(table.rows.len(), 3);
        assert_eq!(
            table.rows[2],
            StatetableRow {
                inputs: vec!["H".into(), "-".into()],
                current: vec!["-".into()],
                next: vec!["N".into()]
            }
        );
        assert_eq!(icg.pin("IQ").unwrap().internal_node.as_deref(), Some("IQ"));
        let gclk = icg.pin("GCLK").unwrap();
        assert!(gclk.clock_gate_out_pin && gclk.function.is_none());
        assert_eq!(gclk.state_function.as_deref(), Some("CLK & IQ"));
        let clk = icg.pin("CLK").unwrap();
        assert!(clk.clock && clk.clock_gate_clock_pin && !clk.clock_gate_enable_pin);
        assert_eq!((clk.direction, clk.capacitance), (Some(Direction::Input), Some(2.1)));
        assert_eq!(icg.pin("B").unwrap().related_power_pin.as_deref(), Some("VDD"));
        assert_eq!(icg.latch.as_ref().unwrap().enable.as_deref(), Some("!CLK"));
        let ff = lib.cell("FF").unwrap().ff.clone().unwrap();
        assert_eq!(ff.names, ["IQN", "IQNN"]);
        assert_eq!(
            (ff.clear.as_deref(), ff.preset.as_deref()),
            (Some("!SETN"), Some("!RESETN"))
        );
        assert_eq!(
            (ff.clear_preset_var1.as_deref(), ff.clear_preset_var2),
            (Some("L"), None)
        );
        assert!(lib.cell("nope").is_none());
    }

    fn error(from: &str, to: &str) -> String {
        parse_liberty(&LIB.replace(from, to), "demo.lib")
            .unwrap_err()
            .to_string()
    }

    #[test]
    fn cell_errors_name_the_line() {
        assert_eq!(
            error("direction : output", "direction : out"),
            "demo.lib:13: expected input, output, inout or internal, found 'out'"
        );
        assert_eq!(
            error("clock : true", "clock : yes"),
            "demo.lib:14: expected true or false for 'clock', found 'yes'"
        );
        assert_eq!(error("value : 0;", ""), "demo.lib:7: expected 'value' in leakage_power");
        assert_eq!(
            error("H - : - : N", "H - : N"),
            "demo.lib:9: expected statetable rows of 2 inputs : 1 values : 1 values, found 'H - : N'"
        );
        assert_eq!(
            error("cell (FF)", "cell (FF, GG)"),
            "demo.lib:18: expected one name for 'cell', found 2"
        );
        assert_eq!(
            error("  cell (FF) {\n", "  cell (FF) {\n    ff (A, B) { }\n"),
            "demo.lib:20: expected at most one 'ff' group in 'cell'"
        );
    }
}
