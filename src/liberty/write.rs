//! Writes a Liberty [`Group`] tree as text. Quoted values stay quoted (every expression and
//! unit string the project writes is quoted: Yosys's parser is strict).

use std::fmt::Write;

use super::tree::{Attribute, AttributeValue, Group, Value};

fn value(v: &Value) -> String {
    if v.quoted {
        format!("\"{}\"", v.text)
    } else {
        v.text.clone()
    }
}

fn attribute(out: &mut String, a: &Attribute, indent: usize) {
    let pad = "  ".repeat(indent);
    // Writing to a String cannot fail.
    let _ = match &a.value {
        AttributeValue::Simple(v) => writeln!(out, "{pad}{} : {};", a.name, value(v)),
        AttributeValue::Complex(vs) => {
            writeln!(out, "{pad}{} ({});", a.name, vs.iter().map(value).collect::<Vec<_>>().join(", "))
        }
    };
}

/// A group name, quoted when it holds spaces or separators (`statetable ("CLK ENA SE", "IQ")`:
/// unquoted, OpenSTA reads the input list as one pin).
fn group_name(n: &str) -> String {
    if n.chars().any(|c| c.is_whitespace() || ",(){}\":;".contains(c)) {
        format!("\"{n}\"")
    } else {
        n.to_string()
    }
}

fn group(out: &mut String, g: &Group, indent: usize) {
    let pad = "  ".repeat(indent);
    let names: Vec<String> = g.names.iter().map(|n| group_name(n)).collect();
    let _ = writeln!(out, "{pad}{} ({}) {{", g.kind, names.join(", "));
    for a in &g.attributes {
        attribute(out, a, indent + 1);
    }
    for child in &g.groups {
        group(out, child, indent + 1);
    }
    let _ = writeln!(out, "{pad}}}");
}

/// The text of `g` and everything in it, two spaces per level.
pub fn write_group(g: &Group) -> String {
    let mut out = String::new();
    group(&mut out, g, 0);
    out
}

/// Builders for new groups and attributes (line numbers are 0: not read from a file).
impl Group {
    pub fn new(kind: &str, names: &[&str]) -> Group {
        Group {
            kind: kind.into(),
            names: names.iter().map(|n| n.to_string()).collect(),
            attributes: Vec::new(),
            groups: Vec::new(),
            line: 0,
        }
    }

    /// Adds `name : text ;` (unquoted).
    pub fn set(&mut self, name: &str, text: impl Into<String>) -> &mut Group {
        self.push(name, Value { text: text.into(), quoted: false })
    }

    /// Adds `name : "text" ;`.
    pub fn set_quoted(&mut self, name: &str, text: impl Into<String>) -> &mut Group {
        self.push(name, Value { text: text.into(), quoted: true })
    }

    fn push(&mut self, name: &str, v: Value) -> &mut Group {
        self.attributes.push(Attribute { name: name.into(), value: AttributeValue::Simple(v), line: 0 });
        self
    }

    /// Adds `name (v1, v2, ...) ;` with the values as given.
    pub fn set_complex(&mut self, name: &str, values: Vec<Value>) -> &mut Group {
        self.attributes.push(Attribute { name: name.into(), value: AttributeValue::Complex(values), line: 0 });
        self
    }
}

#[cfg(test)]
mod tests {
    use super::super::parse_group_tree;
    use super::*;

    #[test]
    fn written_text_parses_back_to_the_same_tree() {
        let text = "library (x) {\n  leakage_power_unit : \"1pW\";\n  voltage_map (VDD, 0.7);\n  cell (A) {\n    pin (Y) {\n      function : \"(!A * B)\";\n    }\n  }\n}\n";
        let tree = parse_group_tree(text, "t").unwrap();
        let again = write_group(&tree);
        assert_eq!(again, text);
        let strip = |g: &Group| write_group(g);
        assert_eq!(strip(&parse_group_tree(&again, "t").unwrap()), again);
    }

    #[test]
    fn names_with_spaces_are_quoted() {
        let g = Group::new("statetable", &["CLK ENA SE", "IQ"]);
        assert_eq!(write_group(&g), "statetable (\"CLK ENA SE\", IQ) {\n}\n");
    }

    #[test]
    fn builders() {
        let mut g = Group::new("leakage_power", &[]);
        g.set_quoted("when", "(CLK * !D)").set("value", "1.5").set("related_pg_pin", "VDD");
        assert_eq!(write_group(&g), "leakage_power () {\n  when : \"(CLK * !D)\";\n  value : 1.5;\n  related_pg_pin : VDD;\n}\n");
    }
}
