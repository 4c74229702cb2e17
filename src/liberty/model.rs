//! The typed view of a library and its header, built from the generic [`Group`] tree.

use serde::Serialize;

use super::cell::Cell;
use super::tree::{Group, Value};
use super::LibertyError;

/// A library: its header and its cells.
#[derive(Clone, Debug, Serialize)]
pub struct Library {
    pub header: Header,
    pub cells: Vec<Cell>,
}

/// The library-level attributes the project uses.
#[derive(Clone, Debug, Serialize)]
pub struct Header {
    pub name: String,
    pub time_unit: Option<String>,
    pub voltage_unit: Option<String>,
    pub current_unit: Option<String>,
    pub leakage_power_unit: Option<PowerUnit>,
    pub capacitive_load_unit: Option<CapacitiveLoadUnit>,
    pub pulling_resistance_unit: Option<String>,
    pub voltage_map: Vec<VoltageMap>,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: Option<String>,
    pub nom_process: Option<f64>,
    pub nom_temperature: Option<f64>,
    pub nom_voltage: Option<f64>,
    /// `lu_table_template` groups, kept whole.
    pub lu_table_templates: Vec<Group>,
    /// `power_lut_template` groups, kept whole.
    pub power_lut_templates: Vec<Group>,
}

/// A power unit as written (`"1pW"`) and its size in watts.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PowerUnit {
    pub text: String,
    pub watts: f64,
}

/// `capacitive_load_unit (1, ff);`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct CapacitiveLoadUnit {
    pub value: f64,
    pub unit: String,
}

/// `voltage_map (VDD, 0.7);`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct VoltageMap {
    pub name: String,
    pub voltage: f64,
}

/// `operating_conditions (name) { process; temperature; voltage; }`
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: Option<f64>,
    pub temperature: Option<f64>,
    pub voltage: Option<f64>,
}

impl Library {
    /// Builds the typed view of a `library` group; `file` names the source in errors.
    pub fn from_group(library: &Group, file: &str) -> Result<Library, LibertyError> {
        let fields = Fields { file };
        if library.kind != "library" {
            return Err(fields.error(
                library.line,
                format!("expected a 'library' group, found '{}'", library.kind),
            ));
        }
        let header = Header::from_group(library, &fields)?;
        let cells = library
            .groups_of("cell")
            .map(|g| Cell::from_group(g, &fields))
            .collect::<Result<_, _>>()?;
        Ok(Library { header, cells })
    }

    /// The cell called `name`.
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}

impl Header {
    fn from_group(g: &Group, fields: &Fields) -> Result<Header, LibertyError> {
        let leakage_power_unit = match g.simple("leakage_power_unit") {
            Some((v, line)) => Some(PowerUnit::parse(&v.text).ok_or_else(|| {
                fields.error(
                    line,
                    format!("expected a power unit such as \"1pW\", found '{}'", v.text),
                )
            })?),
            None => None,
        };
        let capacitive_load_unit = match g.complex("capacitive_load_unit").last() {
            Some((values, line)) => {
                let (value, unit) = fields.pair(values, line, "capacitive_load_unit (value, unit)")?;
                Some(CapacitiveLoadUnit {
                    value: fields.number_in(value, line)?,
                    unit: unit.text.clone(),
                })
            }
            None => None,
        };
        let voltage_map = g
            .complex("voltage_map")
            .map(|(values, line)| {
                let (name, voltage) = fields.pair(values, line, "voltage_map (name, voltage)")?;
                Ok(VoltageMap {
                    name: name.text.clone(),
                    voltage: fields.number_in(voltage, line)?,
                })
            })
            .collect::<Result<_, _>>()?;
        let operating_conditions = g
            .groups_of("operating_conditions")
            .map(|oc| {
                Ok(OperatingConditions {
                    name: fields.single_name(oc)?,
                    process: fields.number(oc, "process")?,
                    temperature: fields.number(oc, "temperature")?,
                    voltage: fields.number(oc, "voltage")?,
                })
            })
            .collect::<Result<_, _>>()?;
        Ok(Header {
            name: fields.single_name(g)?,
            time_unit: text(g, "time_unit"),
            voltage_unit: text(g, "voltage_unit"),
            current_unit: text(g, "current_unit"),
            leakage_power_unit,
            capacitive_load_unit,
            pulling_resistance_unit: text(g, "pulling_resistance_unit"),
            voltage_map,
            operating_conditions,
            default_operating_conditions: text(g, "default_operating_conditions"),
            nom_process: fields.number(g, "nom_process")?,
            nom_temperature: fields.number(g, "nom_temperature")?,
            nom_voltage: fields.number(g, "nom_voltage")?,
            lu_table_templates: g.groups_of("lu_table_template").cloned().collect(),
            power_lut_templates: g.groups_of("power_lut_template").cloned().collect(),
        })
    }
}

impl PowerUnit {
    /// `"1pW"`, `"10nW"`, `"1mW"`, `"1W"`, ...
    fn parse(text: &str) -> Option<PowerUnit> {
        let magnitude = text.trim().strip_suffix('W')?;
        let prefixes = [('f', -15), ('p', -12), ('n', -9), ('u', -6), ('m', -3), ('k', 3)];
        let (number, exponent) = prefixes
            .iter()
            .find_map(|&(p, exponent)| magnitude.strip_suffix(p).map(|n| (n, exponent)))
            .unwrap_or((magnitude, 0));
        let number: f64 = number.trim().parse().ok()?;
        // Dividing by an exact power of ten keeps "100uW" at exactly 1e-4.
        let watts = if exponent < 0 {
            number / 10f64.powi(-exponent)
        } else {
            number * 10f64.powi(exponent)
        };
        Some(PowerUnit {
            text: text.to_string(),
            watts,
        })
    }
}

/// The text of the last simple attribute `name`.
pub(super) fn text(g: &Group, name: &str) -> Option<String> {
    g.simple(name).map(|(v, _)| v.text.clone())
}

/// Turns attribute values into typed fields, with errors that name the file and line.
pub(super) struct Fields<'a> {
    pub file: &'a str,
}

impl Fields<'_> {
    pub fn error(&self, line: usize, message: impl Into<String>) -> LibertyError {
        LibertyError {
            file: self.file.to_string(),
            line,
            message: message.into(),
        }
    }

    pub fn number_in(&self, value: &Value, line: usize) -> Result<f64, LibertyError> {
        value
            .number()
            .ok_or_else(|| self.error(line, format!("expected a number, found '{}'", value.text)))
    }

    /// The simple attribute `name` as a number, if present.
    pub fn number(&self, g: &Group, name: &str) -> Result<Option<f64>, LibertyError> {
        g.simple(name).map(|(v, line)| self.number_in(v, line)).transpose()
    }

    /// The simple attribute `name` as `true`/`false`; absent is false.
    pub fn flag(&self, g: &Group, name: &str) -> Result<bool, LibertyError> {
        match g.simple(name) {
            None => Ok(false),
            Some((v, line)) => match v.text.as_str() {
                "true" => Ok(true),
                "false" => Ok(false),
                other => Err(self.error(line, format!("expected true or false for '{name}', found '{other}'"))),
            },
        }
    }

    /// The one name of a group such as `cell (X)`.
    pub fn single_name(&self, g: &Group) -> Result<String, LibertyError> {
        match g.names.as_slice() {
            [name] => Ok(name.clone()),
            names => Err(self.error(
                g.line,
                format!("expected one name for '{}', found {}", g.kind, names.len()),
            )),
        }
    }

    /// The two values of a complex attribute such as `voltage_map (VDD, 0.7)`.
    pub fn pair<'v>(
        &self,
        values: &'v [Value],
        line: usize,
        form: &str,
    ) -> Result<(&'v Value, &'v Value), LibertyError> {
        match values {
            [a, b] => Ok((a, b)),
            _ => Err(self.error(line, format!("expected {form}, found {} values", values.len()))),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::super::parse_liberty;
    use super::*;

    const HEADER: &str = r#"library (demo) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "10nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  power_lut_template (power_template_2x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10");
  }
}
"#;

    #[test]
    fn header_fields() {
        let h = parse_liberty(HEADER, "demo.lib").unwrap().header;
        assert_eq!(h.name, "demo");
        assert_eq!(
            h.leakage_power_unit,
            Some(PowerUnit {
                text: "10nW".into(),
                watts: 1e-8
            })
        );
        assert_eq!(
            h.capacitive_load_unit,
            Some(CapacitiveLoadUnit {
                value: 1.0,
                unit: "ff".into()
            })
        );
        assert_eq!(h.time_unit.as_deref(), Some("1ps"));
        assert_eq!(h.pulling_resistance_unit.as_deref(), Some("1kohm"));
        assert_eq!(
            h.voltage_map[0],
            VoltageMap {
                name: "VDD".into(),
                voltage: 0.7
            }
        );
        assert_eq!(h.voltage_map.len(), 2);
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
        assert_eq!(
            (h.nom_process, h.nom_temperature, h.nom_voltage),
            (Some(1.0), Some(25.0), Some(0.7))
        );
        assert_eq!(h.lu_table_templates[0].names, ["delay_template_2x2"]);
        assert_eq!(h.power_lut_templates[0].line, 23);
    }

    #[test]
    fn power_units() {
        assert_eq!(PowerUnit::parse("1pW").map(|u| u.watts), Some(1e-12));
        assert_eq!(PowerUnit::parse("1W").map(|u| u.watts), Some(1.0));
        assert_eq!(PowerUnit::parse("100uW").map(|u| u.watts), Some(100e-6));
        assert!(PowerUnit::parse("1pV").is_none());
        assert!(PowerUnit::parse("pW").is_none());
    }

    #[test]
    fn typed_errors_name_the_line() {
        let bad = HEADER.replace("nom_voltage : 0.7", "nom_voltage : high");
        assert_eq!(
            parse_liberty(&bad, "demo.lib").unwrap_err().to_string(),
            "demo.lib:12: expected a number, found 'high'"
        );
        let bad = HEADER.replace("voltage_map (VSS, 0)", "voltage_map (VSS)");
        assert_eq!(
            parse_liberty(&bad, "demo.lib").unwrap_err().to_string(),
            "demo.lib:9: expected voltage_map (name, voltage), found 1 values"
        );
        let bad = HEADER.replace("\"10nW\"", "\"10nV\"");
        assert!(parse_liberty(&bad, "demo.lib")
            .unwrap_err()
            .to_string()
            .starts_with("demo.lib:4: expected a power unit"));
        let err = parse_liberty("cell (x) {}", "c.lib").unwrap_err().to_string();
        assert_eq!(err, "c.lib:1: expected a 'library' group, found 'cell'");
    }
}
