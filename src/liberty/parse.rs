//! The generic Liberty syntax, parsed with `nom` into a [`Group`] tree.
//!
//! Accepted: `/* */` comments; `\` + newline as a line continuation between tokens and inside
//! quoted strings; simple attributes `name : value ;` whose `;` may be left out at the end of a
//! line (the kit does so for some `area` lines); complex attributes `name (v, ...) ;`; groups
//! `kind (names) { ... }`. Values are quoted strings or bare text.

use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_until, take_while1};
use nom::character::complete::{anychar, char, line_ending, multispace1, space0};
use nom::combinator::{cut, not, opt, recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::multi::{many0_count, many1_count};
use nom::sequence::{preceded, terminated, tuple};

use super::syntax_error::{expect, fail, found, Res, SyntaxError};
use super::tree::{Attribute, AttributeValue, Group, Value};
use super::LibertyError;

/// Groups nested deeper than this are refused, so that hostile input cannot exhaust the stack.
const MAX_DEPTH: usize = 64;

const GROUP_EXPECTED: &str = "a group such as 'library (name) {'";

/// Parses a whole Liberty text, which must hold exactly one top-level group.
pub fn parse_group_tree(text: &str, file: &str) -> Result<Group, LibertyError> {
    let lines = LineIndex::new(text);
    let top = |i| -> Res<Group> {
        let (i, _) = blank(i)?;
        let (after, statement) = expect(GROUP_EXPECTED, |i| statement(&lines, 0, i))(i)?;
        let Statement::Group(group) = statement else {
            return fail(i, GROUP_EXPECTED);
        };
        let (after, _) = blank(after)?;
        if !after.is_empty() {
            return fail(after, "end of file after the top-level group");
        }
        Ok((after, group))
    };
    match top(text) {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(e) | nom::Err::Failure(e)) => Err(LibertyError {
            file: file.to_string(),
            line: lines.line(e.at),
            message: format!("expected {}, found {}", e.expected, found(e.at)),
        }),
        Err(nom::Err::Incomplete(_)) => Err(LibertyError {
            file: file.to_string(),
            line: lines.line(""),
            message: "unexpected end of file".to_string(),
        }),
    }
}

/// Byte offsets of the newlines, to turn a position into a line number.
struct LineIndex {
    text_len: usize,
    newlines: Vec<usize>,
}

impl LineIndex {
    fn new(text: &str) -> Self {
        LineIndex {
            text_len: text.len(),
            newlines: text.match_indices('\n').map(|(at, _)| at).collect(),
        }
    }

    /// 1-based line of `rest`, a suffix of the text.
    fn line(&self, rest: &str) -> usize {
        let offset = self.text_len.saturating_sub(rest.len());
        self.newlines.partition_point(|&n| n < offset) + 1
    }
}

fn continuation(i: &str) -> Res<'_, ()> {
    value((), tuple((char('\\'), space0, line_ending)))(i)
}

fn comment(i: &str) -> Res<'_, ()> {
    value(
        (),
        preceded(
            tag("/*"),
            expect("'*/' closing the comment", cut(terminated(take_until("*/"), tag("*/")))),
        ),
    )(i)
}

/// White space, comments and line continuations.
fn blank(i: &str) -> Res<'_, ()> {
    value((), many0_count(alt((value((), multispace1), comment, continuation))))(i)
}

fn identifier(i: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(i)
}

/// A quoted string without its quotes; `\` + newline is dropped, other escapes kept as written.
fn quoted(start: &str) -> Res<'_, String> {
    let (mut i, _) = char('"')(start)?;
    let mut text = String::new();
    loop {
        let (rest, chunk) = take_till(|c| c == '"' || c == '\\')(i)?;
        text.push_str(chunk);
        if let Ok((rest, _)) = char::<_, SyntaxError>('"')(rest) {
            return Ok((rest, text));
        }
        if let Ok((rest, _)) = continuation(rest) {
            i = rest;
            continue;
        }
        match preceded(char::<_, SyntaxError>('\\'), anychar)(rest) {
            Ok((rest, escaped)) => {
                text.push('\\');
                text.push(escaped);
                i = rest;
            }
            Err(_) => return fail(start, "'\"' closing the string opened here"),
        }
    }
}

/// Unquoted text up to one of `stops` or the start of a comment, trimmed; never empty.
fn bare<'a>(stops: &'static str) -> impl FnMut(&'a str) -> Res<'a, String> {
    move |i| {
        let plain = take_while1(move |c: char| c != '/' && !stops.contains(c));
        let slash = terminated(tag("/"), not(char('*')));
        let (rest, text) = recognize(many1_count(alt((plain, slash))))(i)?;
        match text.trim() {
            "" => Err(nom::Err::Error(SyntaxError::from_error_kind(i, ErrorKind::Space))),
            trimmed => Ok((rest, trimmed.to_string())),
        }
    }
}

fn quoted_value(i: &str) -> Res<'_, Value> {
    let (i, text) = quoted(i)?;
    Ok((i, Value { text, quoted: true }))
}

fn simple_value(i: &str) -> Res<'_, Value> {
    let unquoted = |i| bare(";{}\"\n\r\\")(i).map(|(i, text)| (i, Value { text, quoted: false }));
    alt((quoted_value, unquoted))(i)
}

fn list(i: &str) -> Res<'_, Vec<Value>> {
    let unquoted = |i| bare(",(){};\"\n\r\\")(i).map(|(i, text)| (i, Value { text, quoted: false }));
    let mut item = expect("a value", cut(alt((quoted_value, unquoted))));
    let (mut i, _) = terminated(char('('), blank)(i)?;
    let mut values = Vec::new();
    if !i.starts_with(')') {
        loop {
            let (rest, value) = item(i)?;
            values.push(value);
            let (rest, _) = blank(rest)?;
            match char::<_, SyntaxError>(',')(rest) {
                Ok((rest, _)) => (i, _) = blank(rest)?,
                Err(_) => {
                    i = rest;
                    break;
                }
            }
        }
    }
    let (i, _) = expect("',' or ')'", cut(char(')')))(i)?;
    Ok((i, values))
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

fn optional_semicolon(i: &str) -> Res<'_, ()> {
    value((), opt(preceded(blank, char(';'))))(i)
}

/// One attribute or group. Fails softly (`Err::Error`) only when no name starts here.
fn statement<'a>(lines: &LineIndex, depth: usize, i: &'a str) -> Res<'a, Statement> {
    let line = lines.line(i);
    let (i, name) = identifier(i)?;
    let (i, _) = blank(i)?;
    if let Ok((i, _)) = char::<_, SyntaxError>(':')(i) {
        let (i, _) = blank(i)?;
        let (i, value) = expect("a value after ':'", cut(simple_value))(i)?;
        let (i, _) = optional_semicolon(i)?;
        let value = AttributeValue::Simple(value);
        return Ok((
            i,
            Statement::Attribute(Attribute {
                name: name.to_string(),
                value,
                line,
            }),
        ));
    }
    if !i.starts_with('(') {
        return fail(i, format!("':' or '(' after '{name}'"));
    }
    let (i, values) = cut(list)(i)?;
    let (after_blank, _) = blank(i)?;
    if let Some(body) = after_blank.strip_prefix('{') {
        let names = values.into_iter().map(|v| v.text).collect();
        let mut group = Group {
            kind: name.to_string(),
            names,
            attributes: vec![],
            groups: vec![],
            line,
        };
        let (i, _) = group_body(lines, depth, &mut group, body)?;
        return Ok((i, Statement::Group(group)));
    }
    let (i, _) = optional_semicolon(i)?;
    let value = AttributeValue::Complex(values);
    Ok((
        i,
        Statement::Attribute(Attribute {
            name: name.to_string(),
            value,
            line,
        }),
    ))
}

/// The statements after a group's `{`, its `}` and an optional `;`.
fn group_body<'a>(lines: &LineIndex, depth: usize, group: &mut Group, i: &'a str) -> Res<'a, ()> {
    if depth >= MAX_DEPTH {
        return fail(i, format!("groups nested at most {MAX_DEPTH} deep"));
    }
    let (mut i, _) = blank(i)?;
    loop {
        if let Some(rest) = i.strip_prefix('}') {
            return optional_semicolon(rest);
        }
        match statement(lines, depth + 1, i) {
            Ok((rest, Statement::Attribute(a))) => {
                group.attributes.push(a);
                i = rest;
            }
            Ok((rest, Statement::Group(g))) => {
                group.groups.push(g);
                i = rest;
            }
            Err(nom::Err::Error(_)) => {
                let (kind, line) = (&group.kind, group.line);
                return fail(
                    i,
                    format!("an attribute, a group or '}}' closing '{kind}' of line {line}"),
                );
            }
            Err(e) => return Err(e),
        }
        (i, _) = blank(i)?;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Result<Group, LibertyError> {
        parse_group_tree(text, "snippet.lib")
    }

    fn simple(text: &str, quoted: bool) -> AttributeValue {
        AttributeValue::Simple(Value {
            text: text.to_string(),
            quoted,
        })
    }

    #[test]
    fn simple_attributes_keep_quoting() {
        let g = parse("library (x) {\n  a : 1.5;\n  b : \"1pW\";\n  c : table_lookup ;\n}\n").unwrap();
        assert_eq!(g.kind, "library");
        assert_eq!(g.names, ["x"]);
        assert_eq!(g.line, 1);
        let values: Vec<_> = g
            .attributes
            .iter()
            .map(|a| (a.name.as_str(), a.value.clone(), a.line))
            .collect();
        assert_eq!(
            values,
            [
                ("a", simple("1.5", false), 2),
                ("b", simple("1pW", true), 3),
                ("c", simple("table_lookup", false), 4)
            ]
        );
        assert_eq!(g.simple("a").and_then(|(v, _)| v.number()), Some(1.5));
    }

    #[test]
    fn missing_semicolon_at_line_end_is_accepted() {
        let g = parse("cell (A) {\n  area : 0.69984\n  clock_gating_integrated_cell : latch_posedge_precontrol;\n}")
            .unwrap();
        assert_eq!(
            g.simple("area").map(|(v, line)| (v.text.as_str(), line)),
            Some(("0.69984", 2))
        );
        assert!(g.simple("clock_gating_integrated_cell").is_some());
    }

    #[test]
    fn complex_attributes_and_empty_names() {
        let g = parse("library (x) {\n capacitive_load_unit (1,ff);\n voltage_map ( VDD , 0.7 );\n leakage_power () { value : 3; }\n}")
            .unwrap();
        let (cap, line) = g.complex("capacitive_load_unit").next().unwrap();
        assert_eq!(line, 2);
        assert_eq!(cap.iter().map(|v| v.text.as_str()).collect::<Vec<_>>(), ["1", "ff"]);
        let (map, _) = g.complex("voltage_map").next().unwrap();
        assert_eq!(map[1].number(), Some(0.7));
        assert_eq!(g.groups[0].kind, "leakage_power");
        assert!(g.groups[0].names.is_empty());
        assert_eq!(g.groups[0].line, 4);
    }

    #[test]
    fn comments_and_continuations() {
        let text = "/* header\n comment */\nlibrary (x) { /* one */\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\" \\\n  );\n  statetable (\"CLK ENA\", \"IQ\") { \\\n    table : \"L L : - : L , \\\n             H - : - : N \"; }\n  after : \"a\\\"b\";\n}\n";
        let g = parse(text).unwrap();
        assert_eq!(g.line, 3);
        let (values, line) = g.complex("values").next().unwrap();
        assert_eq!(line, 4);
        assert_eq!(
            values.iter().map(|v| (v.text.as_str(), v.quoted)).collect::<Vec<_>>(),
            [("1, 2", true), ("3, 4", true)]
        );
        let table = &g.groups[0];
        assert_eq!(table.names, ["CLK ENA", "IQ"]);
        assert_eq!(
            table.simple("table").unwrap().0.text,
            "L L : - : L ,              H - : - : N "
        );
        assert_eq!(
            g.simple("after").map(|(v, line)| (v.text.as_str(), line)),
            Some(("a\\\"b", 11))
        );
    }

    #[test]
    fn expressions_stay_whole() {
        let g = parse("pin (Q) { function : \"(CLK * !D)\"; when : A + B ; next_state : \"IQ'\"; }").unwrap();
        assert_eq!(g.simple("function").unwrap().0.text, "(CLK * !D)");
        assert_eq!(
            g.simple("when").unwrap().0,
            &Value {
                text: "A + B".to_string(),
                quoted: false
            }
        );
        assert_eq!(g.simple("next_state").unwrap().0.text, "IQ'");
    }

    fn error(text: &str) -> String {
        parse(text).unwrap_err().to_string()
    }

    #[test]
    fn errors_name_file_line_and_expectation() {
        assert_eq!(
            error("library (x) {\n  a : 1;\n  cell (y) {\n    b : \"open\n"),
            "snippet.lib:4: expected '\"' closing the string opened here, found '\"open'"
        );
        assert_eq!(
            error("library (x) {\n  a : 1;\n  cell (y) {\n  }\n"),
            "snippet.lib:5: expected an attribute, a group or '}' closing 'library' of line 1, found end of file"
        );
        assert_eq!(
            error("library (x) {\n  a b;\n}"),
            "snippet.lib:2: expected ':' or '(' after 'a', found 'b;'"
        );
        assert_eq!(
            error("library (x) {\n  a : ;\n}"),
            "snippet.lib:2: expected a value after ':', found ';'"
        );
        assert_eq!(
            error("library (x) {\n  v (1, 2;\n}"),
            "snippet.lib:2: expected ',' or ')', found ';'"
        );
        assert_eq!(
            error("library (x) {\n  v (1, , 2);\n}"),
            "snippet.lib:2: expected a value, found ', 2);'"
        );
        assert_eq!(
            error("\n\n/* never closed\nlibrary (x) {}"),
            "snippet.lib:3: expected '*/' closing the comment, found ' never closed'"
        );
        assert_eq!(
            error("library (x) {}\n}"),
            "snippet.lib:2: expected end of file after the top-level group, found '}'"
        );
        assert_eq!(
            error("a : 1;"),
            "snippet.lib:1: expected a group such as 'library (name) {', found 'a : 1;'"
        );
        assert_eq!(
            error(""),
            "snippet.lib:1: expected a group such as 'library (name) {', found end of file"
        );
        assert!(error("library (x) {\n  é : 1;\n}").starts_with("snippet.lib:2: expected an attribute"));
    }

    #[test]
    fn deep_nesting_is_an_error_not_a_crash() {
        let text = "g () {".repeat(10_000);
        assert!(error(&text).contains("groups nested at most 64 deep"));
    }

    #[test]
    fn malformed_input_never_panics() {
        let text = "library (x) {\n a : \"q\\\n b (1, \"2\") { c : d; }\n /* c */ e : 1 ;\n}\n";
        for end in 0..=text.len() {
            if let Some(prefix) = text.get(..end) {
                let _ = parse(prefix);
            }
        }
        for garbage in [
            "\\", "(", ")", "{", "}", ";", ":", "\"", "/*", "a(", "a(\"", "a:", "a{", "\u{0}",
        ] {
            let _ = parse(garbage);
        }
    }

    #[test]
    fn every_single_character_damage_is_handled() {
        let text = "library (x) {\n cell (c) { area : 1 ; v (\"1, 2\", \\\n \"3\"); /* k */ }\n}\n";
        assert!(parse(text).is_ok());
        for (at, _) in text.char_indices() {
            for damage in ["\"", "{", "}", "(", ")", ";", ":", "\\", "/", "*", ",", "\n", "é", ""] {
                let (before, after) = text.split_at(at);
                let damaged = format!("{before}{damage}{}", after.get(1..).unwrap_or(""));
                if let Err(e) = parse(&damaged) {
                    assert!(e.line >= 1 && e.line <= damaged.lines().count() + 1, "{damaged:?}: {e}");
                }
            }
        }
    }
}
