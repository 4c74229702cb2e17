//! Statements to subckts: `.SUBCKT name ports...`, element lines, `.ENDS [name]`, and an
//! optional final `.END`.

use std::collections::HashMap;

use super::elements::{capacitor, device, instance, resistor};
use super::lexer::{statements, Expected, Statement};
use super::{Netlist, NetlistError, Subckt};

/// Which element lines a file may hold, and how to name them in messages.
#[derive(Clone, Copy)]
pub(crate) struct Dialect {
    pub elements: &'static str,
    pub expected: &'static str,
}

/// Longest excerpt of input quoted in a message.
const QUOTE_CHARS: usize = 80;

fn quote(found: &str) -> String {
    match found.char_indices().nth(QUOTE_CHARS) {
        Some((cut, _)) => format!("{}...", &found[..cut]),
        None => found.to_string(),
    }
}

fn syntax(file: &str, e: Expected) -> NetlistError {
    NetlistError::Syntax { file: file.to_string(), line: e.line, expected: e.expected, found: quote(&e.found) }
}

fn keyword(st: &Statement) -> Option<String> {
    st.tokens.first().filter(|t| t.key.is_none() && t.text.starts_with('.')).map(|t| t.text.to_ascii_lowercase())
}

fn add_element(subckt: &mut Subckt, st: &Statement, dialect: Dialect) -> Result<(), Expected> {
    let letter = st
        .tokens
        .first()
        .filter(|t| t.key.is_none())
        .and_then(|t| t.text.chars().next())
        .map(|c| c.to_ascii_lowercase());
    match letter.filter(|c| dialect.elements.contains(*c)) {
        Some('m') => subckt.devices.push(device(st)?),
        Some('x') => subckt.instances.push(instance(st)?),
        Some('c') => subckt.capacitors.push(capacitor(st)?),
        Some('r') => subckt.resistors.push(resistor(st)?),
        _ => return Err(Expected::new(st.line, dialect.expected, st.first_line)),
    }
    Ok(())
}

fn open_subckt(st: &Statement) -> Result<Subckt, Expected> {
    let mut names = st.tokens.iter().skip(1).map(|t| match t.key {
        None => Ok(t.text.to_string()),
        Some(_) => Err(Expected::new(t.line, "a port name", t.shown())),
    });
    let name =
        names.next().unwrap_or_else(|| Err(Expected::new(st.line, "a subckt name after .SUBCKT", st.first_line)))?;
    Ok(Subckt {
        name,
        ports: names.collect::<Result<_, _>>()?,
        devices: Vec::new(),
        instances: Vec::new(),
        capacitors: Vec::new(),
        resistors: Vec::new(),
    })
}

fn check_ends(st: &Statement, open: &Subckt) -> Result<(), Expected> {
    match st.tokens.get(1) {
        Some(t) if t.key.is_some() || !t.text.eq_ignore_ascii_case(&open.name) || st.tokens.len() > 2 => {
            Err(Expected::new(t.line, format!(".ENDS or .ENDS {}", open.name), st.first_line))
        }
        _ => Ok(()),
    }
}

/// Parses a whole SPICE file of subckts.
pub(crate) fn parse(text: &str, file: &str, dialect: Dialect) -> Result<Netlist, NetlistError> {
    let unterminated =
        |line: usize, s: &Subckt| NetlistError::Unterminated { file: file.to_string(), line, name: s.name.clone() };
    let mut subckts: Vec<Subckt> = Vec::new();
    let mut first_line: HashMap<String, usize> = HashMap::new();
    let mut open: Option<(usize, Subckt)> = None;
    for st in statements(text).map_err(|e| syntax(file, e))? {
        match (keyword(&st).as_deref(), open.take()) {
            (Some(".subckt"), None) => {
                let subckt = open_subckt(&st).map_err(|e| syntax(file, e))?;
                if let Some(&first) = first_line.get(&subckt.name.to_ascii_lowercase()) {
                    let name = subckt.name;
                    return Err(NetlistError::Duplicate { file: file.to_string(), line: st.line, name, first });
                }
                first_line.insert(subckt.name.to_ascii_lowercase(), st.line);
                open = Some((st.line, subckt));
            }
            (Some(".subckt" | ".end"), Some((line, s))) => return Err(unterminated(line, &s)),
            (Some(".ends"), Some((_, s))) => {
                check_ends(&st, &s).map_err(|e| syntax(file, e))?;
                subckts.push(s);
            }
            (Some(".end"), None) => break,
            (_, None) => return Err(syntax(file, Expected::new(st.line, ".SUBCKT", st.first_line))),
            (_, Some((line, mut s))) => {
                add_element(&mut s, &st, dialect).map_err(|e| syntax(file, e))?;
                open = Some((line, s));
            }
        }
    }
    match open {
        Some((line, s)) => Err(unterminated(line, &s)),
        None => Ok(Netlist { file: file.to_string(), subckts }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const ALL: Dialect = Dialect { elements: "mxcr", expected: "an element line" };

    #[test]
    fn subckts_in_order_and_end() {
        let text = ".SUBCKT A a b\nMM1 a b b b n l=20n nfin=1\n.ENDS\n.subckt B x\nXI1 x A\nC1 x 0 1f\nR1 x y 2k\n.ends B\n.END\n";
        let n = parse(text, "t.cdl", ALL).unwrap();
        assert_eq!(n.subckts.len(), 2);
        assert_eq!(n.get("b").unwrap().ports, ["x"]);
        assert_eq!(n.subckts[1].instances[0].subckt, "A");
        assert_eq!((n.subckts[1].capacitors.len(), n.subckts[1].resistors.len()), (1, 1));
    }

    #[test]
    fn empty_subckt_is_fine() {
        let n = parse(".SUBCKT TAP VDD VSS\n.ENDS\n", "t", ALL).unwrap();
        assert!(n.subckts[0].devices.is_empty());
    }

    #[test]
    fn errors_name_file_and_line() {
        let cases = [
            (".SUBCKT A a\nMM1 a a a a n l=1n nfin=1\n", "t line 1: .SUBCKT A without .ENDS"),
            (".SUBCKT A a\n.SUBCKT B b\n.ENDS\n", "t line 1: .SUBCKT A without .ENDS"),
            (".SUBCKT A a\n.END\n", "t line 1: .SUBCKT A without .ENDS"),
            ("\n.ENDS\n", "t line 2: expected .SUBCKT, found `.ENDS`"),
            ("MM1 a a a a n l=1n nfin=1\n", "t line 1: expected .SUBCKT, found `MM1 a a a a n l=1n nfin=1`"),
            (".SUBCKT A a\nV1 a 0 1\n.ENDS\n", "t line 2: expected an element line, found `V1 a 0 1`"),
            (".SUBCKT A a\n.ENDS B\n", "t line 2: expected .ENDS or .ENDS A, found `.ENDS B`"),
            (".SUBCKT\n", "t line 1: expected a subckt name after .SUBCKT, found `.SUBCKT`"),
            (".SUBCKT A p=1\n", "t line 1: expected a port name, found `p=1`"),
            (".SUBCKT A\n.ENDS\n.SUBCKT a\n.ENDS\n", "t line 3: .SUBCKT a defined again (first on line 1)"),
            (".SUBCKT A\n.param x=1\n.ENDS\n", "t line 2: expected an element line, found `.param x=1`"),
        ];
        for (text, message) in cases {
            assert_eq!(parse(text, "t", ALL).unwrap_err().to_string(), message, "{text}");
        }
    }

    #[test]
    fn long_lines_are_shortened_in_messages() {
        let text = format!(".SUBCKT A\nV{}\n.ENDS\n", "9".repeat(500));
        let message = parse(&text, "t", ALL).unwrap_err().to_string();
        assert!(message.len() < 200 && message.ends_with("...`"), "{message}");
    }
}
