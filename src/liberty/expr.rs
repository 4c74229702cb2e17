//! Liberty boolean expressions (`function`, `when`, `next_state`, ...), parsed with `nom`.
//!
//! Operators, tightest first: `!A` and `A'` (not), `^` (xor), `*`, `&` or juxtaposition such as
//! `A B` (and), `+` and `|` (or); parentheses; constants `0` and `1`. Chains of one operator are
//! kept flat (`A * B * C` is one [`Expr::And`] of three), so a parse of the [`Display`] form
//! gives back an equal tree.
//!
//! [`Display`]: std::fmt::Display

use std::fmt;
use std::str::FromStr;

use nom::bytes::complete::take_while;
use nom::character::complete::{char, multispace0, one_of, satisfy};
use nom::combinator::{cut, not, recognize};
use nom::sequence::{pair, preceded, terminated};
use serde::Serialize;

use super::syntax_error::{expect, fail, Res, SyntaxError};

/// Nesting deeper than this (parentheses or `!`) is refused, to keep the stack safe.
const MAX_DEPTH: usize = 256;

/// Variables in an expression beyond which [`Expr::equivalent`] does not enumerate.
const MAX_COMPARED_VARS: usize = 20;

#[derive(Clone, Debug, PartialEq, Eq, Hash, Serialize)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    /// At least two operands, none itself an `And`.
    And(Vec<Expr>),
    /// At least two operands, none itself an `Or`.
    Or(Vec<Expr>),
    /// At least two operands, none itself an `Xor`.
    Xor(Vec<Expr>),
}

/// A string that is not a Liberty expression.
#[derive(Clone, Debug, PartialEq, thiserror::Error)]
#[error("in Liberty expression '{text}' at column {column}: expected {expected}")]
pub struct ExprError {
    pub text: String,
    /// 1-based, in characters.
    pub column: usize,
    pub expected: String,
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, ExprError> {
        let whole = |i| -> Res<Expr> {
            let (i, _) = multispace0(i)?;
            let (i, expr) = or_expr(i, 0)?;
            let (i, _) = multispace0(i)?;
            if !i.is_empty() {
                return fail(i, "an operator or the end");
            }
            Ok((i, expr))
        };
        whole(text).map(|(_, expr)| expr).map_err(|e| {
            let (at, expected) = match e {
                nom::Err::Error(e) | nom::Err::Failure(e) => (e.at, e.expected),
                nom::Err::Incomplete(_) => ("", "more text".to_string()),
            };
            let consumed = text.len().saturating_sub(at.len());
            let column = text.get(..consumed).map_or(0, |s| s.chars().count()) + 1;
            ExprError {
                text: text.to_string(),
                column,
                expected,
            }
        })
    }

    /// `a * b * ...`, flattening nested ands; one operand is returned as is, none gives `1`.
    pub fn and(operands: Vec<Expr>) -> Expr {
        chain(operands, Expr::And, true, |e| match e {
            Expr::And(v) => Ok(v),
            other => Err(other),
        })
    }

    /// `a + b + ...`, flattening nested ors; none gives `0`.
    pub fn or(operands: Vec<Expr>) -> Expr {
        chain(operands, Expr::Or, false, |e| match e {
            Expr::Or(v) => Ok(v),
            other => Err(other),
        })
    }

    /// `a ^ b ^ ...`, flattening nested xors; none gives `0`.
    pub fn xor(operands: Vec<Expr>) -> Expr {
        chain(operands, Expr::Xor, false, |e| match e {
            Expr::Xor(v) => Ok(v),
            other => Err(other),
        })
    }

    /// The value under `value`, which gives each variable's value or `None` if unknown. Unknown
    /// operands only make the result unknown where they matter (`0 * X` is `0`).
    pub fn eval(&self, value: &dyn Fn(&str) -> Option<bool>) -> Option<bool> {
        match self {
            Expr::Const(b) => Some(*b),
            Expr::Var(name) => value(name),
            Expr::Not(e) => e.eval(value).map(|b| !b),
            Expr::And(items) => decided_by(items, value, false),
            Expr::Or(items) => decided_by(items, value, true),
            Expr::Xor(items) => items.iter().try_fold(false, |acc, e| e.eval(value).map(|b| acc ^ b)),
        }
    }

    /// The variables, each once, in order of first appearance.
    pub fn vars(&self) -> Vec<&str> {
        let mut vars = Vec::new();
        self.collect_vars(&mut vars);
        vars
    }

    fn collect_vars<'a>(&'a self, vars: &mut Vec<&'a str>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                if !vars.contains(&name.as_str()) {
                    vars.push(name);
                }
            }
            Expr::Not(e) => e.collect_vars(vars),
            Expr::And(items) | Expr::Or(items) | Expr::Xor(items) => items.iter().for_each(|e| e.collect_vars(vars)),
        }
    }

    /// Whether both have the same truth table over all their variables; `None` when together they
    /// have more than 20 variables.
    pub fn equivalent(&self, other: &Expr) -> Option<bool> {
        let mut vars = self.vars();
        other.collect_vars(&mut vars);
        if vars.len() > MAX_COMPARED_VARS {
            return None;
        }
        Some((0u32..1 << vars.len()).all(|bits| {
            let value = |name: &str| vars.iter().position(|v| *v == name).map(|k| bits >> k & 1 == 1);
            self.eval(&value) == other.eval(&value)
        }))
    }
}

fn chain(
    operands: Vec<Expr>,
    make: fn(Vec<Expr>) -> Expr,
    empty: bool,
    same: fn(Expr) -> Result<Vec<Expr>, Expr>,
) -> Expr {
    let mut flat = Vec::with_capacity(operands.len());
    for e in operands {
        match same(e) {
            Ok(inner) => flat.extend(inner),
            Err(other) => flat.push(other),
        }
    }
    match flat.len() {
        0 => Expr::Const(empty),
        1 => flat.pop().unwrap_or(Expr::Const(empty)),
        _ => make(flat),
    }
}

/// And (`dominant` false) or or (`dominant` true): any operand equal to `dominant` decides.
fn decided_by(items: &[Expr], value: &dyn Fn(&str) -> Option<bool>, dominant: bool) -> Option<bool> {
    let mut unknown = false;
    for e in items {
        match e.eval(value) {
            Some(b) if b == dominant => return Some(dominant),
            Some(_) => {}
            None => unknown = true,
        }
    }
    if unknown {
        None
    } else {
        Some(!dominant)
    }
}

impl FromStr for Expr {
    type Err = ExprError;
    fn from_str(s: &str) -> Result<Expr, ExprError> {
        Expr::parse(s)
    }
}

impl fmt::Display for Expr {
    /// Canonical Liberty form: `!`, ` * `, ` + `, ` ^ `, parentheses only around an or inside an
    /// and, and around any chain inside a different chain or under `!` (an xor is parenthesised
    /// wherever it is nested, as tools disagree on its precedence).
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Const(b) => f.write_str(if *b { "1" } else { "0" }),
            Expr::Var(name) => f.write_str(name),
            Expr::Not(e) => match **e {
                Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => write!(f, "!{e}"),
                _ => write!(f, "!({e})"),
            },
            Expr::And(items) => write_chain(f, items, " * ", |e| matches!(e, Expr::Or(_) | Expr::Xor(_))),
            Expr::Or(items) => write_chain(f, items, " + ", |e| matches!(e, Expr::Xor(_))),
            Expr::Xor(items) => write_chain(f, items, " ^ ", |e| matches!(e, Expr::And(_) | Expr::Or(_))),
        }
    }
}

fn write_chain(f: &mut fmt::Formatter<'_>, items: &[Expr], op: &str, needs_parens: fn(&Expr) -> bool) -> fmt::Result {
    for (k, e) in items.iter().enumerate() {
        if k > 0 {
            f.write_str(op)?;
        }
        if needs_parens(e) {
            write!(f, "({e})")?;
        } else {
            write!(f, "{e}")?;
        }
    }
    Ok(())
}

/// Operands joined by one binary operator (`ops`), each parsed by `operand`; `joined` builds the chain.
fn binary<'a>(
    i: &'a str,
    depth: usize,
    ops: &'static str,
    juxtaposed: bool,
    operand: fn(&'a str, usize) -> Res<'a, Expr>,
    joined: fn(Vec<Expr>) -> Expr,
) -> Res<'a, Expr> {
    let (mut i, first) = operand(i, depth)?;
    let mut items = vec![first];
    loop {
        let (rest, _) = multispace0(i)?;
        if let Ok((rest, _)) = one_of::<_, _, SyntaxError>(ops)(rest) {
            let (rest, _) = multispace0(rest)?;
            let (rest, e) = expect("an operand", cut(|i| operand(i, depth)))(rest)?;
            items.push(e);
            i = rest;
            continue;
        }
        if !juxtaposed {
            break;
        }
        match operand(rest, depth) {
            Ok((rest, e)) => {
                items.push(e);
                i = rest;
            }
            Err(nom::Err::Error(_)) => break,
            Err(e) => return Err(e),
        }
    }
    Ok((i, joined(items)))
}

fn or_expr(i: &str, depth: usize) -> Res<'_, Expr> {
    binary(i, depth, "+|", false, and_expr, Expr::or)
}

fn and_expr(i: &str, depth: usize) -> Res<'_, Expr> {
    binary(i, depth, "*&", true, xor_expr, Expr::and)
}

fn xor_expr(i: &str, depth: usize) -> Res<'_, Expr> {
    binary(i, depth, "^", false, unary, Expr::xor)
}

fn unary(i: &str, depth: usize) -> Res<'_, Expr> {
    if depth >= MAX_DEPTH {
        return fail(i, format!("expressions nested at most {MAX_DEPTH} deep"));
    }
    if let Ok((rest, _)) = char::<_, SyntaxError>('!')(i) {
        let (rest, _) = multispace0(rest)?;
        let (rest, e) = expect("an operand after '!'", cut(|i| unary(i, depth + 1)))(rest)?;
        return Ok((rest, Expr::Not(Box::new(e))));
    }
    let (mut i, mut e) = expect("an operand", |i| primary(i, depth))(i)?;
    while let Ok((rest, _)) = preceded(multispace0::<_, SyntaxError>, char('\''))(i) {
        e = Expr::Not(Box::new(e));
        i = rest;
    }
    Ok((i, e))
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '[' | ']')
}

fn primary(i: &str, depth: usize) -> Res<'_, Expr> {
    if let Ok((rest, _)) = char::<_, SyntaxError>('(')(i) {
        let (rest, _) = multispace0(rest)?;
        let (rest, e) = expect("an operand", cut(|i| or_expr(i, depth + 1)))(rest)?;
        let (rest, _) = multispace0(rest)?;
        let (rest, _) = expect("')'", cut(char(')')))(rest)?;
        return Ok((rest, e));
    }
    if let Ok((rest, digit)) = terminated(one_of::<_, _, SyntaxError>("01"), not(satisfy(is_name_char)))(i) {
        return Ok((rest, Expr::Const(digit == '1')));
    }
    let mut name = recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(is_name_char),
    ));
    let (rest, name) = name(i)?;
    Ok((rest, Expr::Var(name.to_string())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn var(name: &str) -> Expr {
        Expr::Var(name.to_string())
    }

    fn not(e: Expr) -> Expr {
        Expr::Not(Box::new(e))
    }

    fn parse(text: &str) -> Expr {
        Expr::parse(text).unwrap_or_else(|e| panic!("{e}"))
    }

    #[test]
    fn operators_and_precedence() {
        let (a, b, c) = (var("A"), var("B"), var("C"));
        assert_eq!(
            parse("A + B * C"),
            Expr::Or(vec![a.clone(), Expr::And(vec![b.clone(), c.clone()])])
        );
        assert_eq!(parse("A | B & C"), parse("A + B * C"));
        assert_eq!(
            parse("A * B ^ C"),
            Expr::And(vec![a.clone(), Expr::Xor(vec![b.clone(), c.clone()])])
        );
        assert_eq!(
            parse("(A + B) C"),
            Expr::And(vec![Expr::Or(vec![a.clone(), b.clone()]), c.clone()])
        );
        assert_eq!(parse("A B !C"), Expr::And(vec![a.clone(), b.clone(), not(c.clone())]));
        assert_eq!(parse("A' B"), Expr::And(vec![not(a.clone()), b.clone()]));
        assert_eq!(parse("(A+B)'"), not(Expr::Or(vec![a.clone(), b.clone()])));
        assert_eq!(parse("!A'"), not(not(a.clone())));
        assert_eq!(parse("((A * B) * C)"), Expr::And(vec![a, b, c]));
        assert_eq!(parse(" 1 + 0 "), Expr::Or(vec![Expr::Const(true), Expr::Const(false)]));
        assert_eq!(parse("D[0] * x.y_1"), Expr::And(vec![var("D[0]"), var("x.y_1")]));
    }

    #[test]
    fn display_is_canonical() {
        for (text, shown) in [
            ("(CLK * D * !QN)", "CLK * D * !QN"),
            ("(ENA) + (!ENA * SE)", "ENA + !ENA * SE"),
            ("CLK & IQ", "CLK * IQ"),
            ("(A + B)'", "!(A + B)"),
            ("A * (B + C)", "A * (B + C)"),
            ("A * B ^ C", "A * (B ^ C)"),
            ("A ^ B * C", "(A ^ B) * C"),
            ("A ^ (B * C)", "A ^ (B * C)"),
            ("(A ^ B) + C", "(A ^ B) + C"),
            ("!!A", "!!A"),
            ("A | 1", "A + 1"),
        ] {
            let e = parse(text);
            assert_eq!(e.to_string(), shown, "{text}");
            assert_eq!(parse(shown), e, "{text}");
        }
    }

    #[test]
    fn evaluation_is_three_valued() {
        let e = parse("(!D * !SE) + (!D * !SI) + (SE * !SI)");
        let known = |name: &str| Some(matches!(name, "SE"));
        assert_eq!(e.eval(&known), Some(true));
        let only_d = |name: &str| (name == "D").then_some(true);
        assert_eq!(e.eval(&only_d), None);
        assert_eq!(parse("D * X").eval(&|n| (n == "D").then_some(false)), Some(false));
        assert_eq!(parse("A ^ B ^ 1").eval(&|_| Some(true)), Some(true));
        assert_eq!(e.vars(), ["D", "SE", "SI"]);
    }

    #[test]
    fn equivalence_by_truth_table() {
        assert_eq!(parse("!(A + B)").equivalent(&parse("A' B'")), Some(true));
        assert_eq!(parse("A ^ B").equivalent(&parse("A !B + !A B")), Some(true));
        assert_eq!(parse("A").equivalent(&parse("A + B")), Some(false));
        let wide = (0..21).map(|k| format!("V{k}")).collect::<Vec<_>>().join(" * ");
        assert_eq!(parse(&wide).equivalent(&parse(&wide)), None);
    }

    #[test]
    fn errors_give_column_and_expectation() {
        let err = |text: &str| Expr::parse(text).unwrap_err().to_string();
        assert_eq!(
            err("A +"),
            "in Liberty expression 'A +' at column 4: expected an operand"
        );
        assert_eq!(
            err("(A * B"),
            "in Liberty expression '(A * B' at column 7: expected ')'"
        );
        assert_eq!(
            err("A )"),
            "in Liberty expression 'A )' at column 3: expected an operator or the end"
        );
        assert_eq!(err(""), "in Liberty expression '' at column 1: expected an operand");
        assert_eq!(
            err("!"),
            "in Liberty expression '!' at column 2: expected an operand after '!'"
        );
        assert_eq!(err("é"), "in Liberty expression 'é' at column 1: expected an operand");
        assert_eq!(err("10"), "in Liberty expression '10' at column 1: expected an operand");
        assert_eq!(
            err("A ~B"),
            "in Liberty expression 'A ~B' at column 3: expected an operator or the end"
        );
        assert!(err(&"!".repeat(100_000)).contains("nested at most 256 deep"));
        assert!(err(&"(".repeat(100_000)).contains("nested at most 256 deep"));
    }

    #[test]
    fn every_single_character_damage_is_handled() {
        let text = "(CLK * !D') + (SE ^ 1) | A B";
        for (at, _) in text.char_indices() {
            for damage in ["(", ")", "!", "'", "*", "+", "^", " ", "0", "é", ""] {
                let (before, after) = text.split_at(at);
                let damaged = format!("{before}{damage}{}", after.get(1..).unwrap_or(""));
                match Expr::parse(&damaged) {
                    Ok(e) => assert_eq!(Expr::parse(&e.to_string()).as_ref(), Ok(&e), "{damaged}"),
                    Err(e) => assert!(e.column <= damaged.chars().count() + 1, "{damaged}: {e}"),
                }
            }
        }
    }
}
