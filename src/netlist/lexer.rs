//! Splits SPICE text into statements: `*` comment lines and blank lines are skipped, `+` lines
//! continue the statement before them, and a token starting with `$` ends its physical line
//! (Calibre's `$X=.. $Y=..` annotations, CDL inline comments). `key = value` is one token.

use nom::branch::alt;
use nom::bytes::complete::take_till1;
use nom::character::complete::{char, space0};
use nom::combinator::map;
use nom::sequence::{separated_pair, tuple};
use nom::IResult;

/// One token with the (1-based) line it sits on; `key` is set for `key=value` tokens.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Token<'a> {
    pub line: usize,
    pub key: Option<&'a str>,
    pub text: &'a str,
}

impl Token<'_> {
    /// The token as written (`nfin=3`, `MM4`), for messages.
    pub fn shown(&self) -> String {
        match self.key {
            Some(k) => format!("{k}={}", self.text),
            None => self.text.to_string(),
        }
    }
}

/// A statement with its first physical line (for messages) and its tokens, never empty.
#[derive(Debug)]
pub(crate) struct Statement<'a> {
    pub line: usize,
    pub first_line: &'a str,
    pub tokens: Vec<Token<'a>>,
}

/// A syntax error: line, what was expected, what was found.
#[derive(Debug, PartialEq)]
pub(crate) struct Expected {
    pub line: usize,
    pub expected: String,
    pub found: String,
}

impl Expected {
    pub fn new(line: usize, expected: impl Into<String>, found: impl Into<String>) -> Expected {
        Expected { line, expected: expected.into(), found: found.into() }
    }
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=')(input)
}

fn token(input: &str) -> IResult<&str, (Option<&str>, &str)> {
    alt((
        map(separated_pair(word, tuple((space0, char('='), space0)), word), |(k, v)| (Some(k), v)),
        map(word, |w| (None, w)),
    ))(input)
}

/// Tokens of one physical line (without its `+`), up to a `$` annotation.
fn line_tokens<'a>(mut rest: &'a str, line: usize, out: &mut Vec<Token<'a>>) -> Result<(), Expected> {
    loop {
        rest = rest.trim_start();
        if rest.is_empty() || rest.starts_with('$') {
            return Ok(());
        }
        match token(rest) {
            Ok((after, (key, text))) => {
                out.push(Token { line, key, text });
                rest = after;
            }
            Err(_) => return Err(Expected::new(line, "a name, a number or key=value", rest)),
        }
    }
}

/// All statements of `text`, in order.
pub(crate) fn statements(text: &str) -> Result<Vec<Statement<'_>>, Expected> {
    let mut out: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(continued) = trimmed.strip_prefix('+') {
            match out.last_mut() {
                Some(statement) => line_tokens(continued, line, &mut statement.tokens)?,
                None => return Err(Expected::new(line, "a statement before this `+` line", trimmed)),
            }
            continue;
        }
        let mut tokens = Vec::new();
        line_tokens(trimmed, line, &mut tokens)?;
        out.push(Statement { line, first_line: trimmed, tokens });
    }
    out.retain(|s| !s.tokens.is_empty());
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn texts(s: &Statement) -> Vec<String> {
        s.tokens.iter().map(Token::shown).collect()
    }

    #[test]
    fn continuations_comments_and_annotations() {
        let text = "* title\n\nM0 d g s b nmos_rvt L=2e-08 $X=0.1\n+ $Y=0.2\n+ nfin = 2\n  * note\nr1 a b 1.5 $w=1\n";
        let st = statements(text).unwrap();
        assert_eq!(st.len(), 2);
        assert_eq!(texts(&st[0]), ["M0", "d", "g", "s", "b", "nmos_rvt", "L=2e-08", "nfin=2"]);
        assert_eq!(st[0].line, 3);
        assert_eq!(st[0].tokens[7].line, 5);
        assert_eq!(texts(&st[1]), ["r1", "a", "b", "1.5"]);
        assert_eq!(st[1].line, 7);
    }

    #[test]
    fn continuation_without_statement_is_an_error() {
        let err = statements("* c\n+ a b\n").unwrap_err();
        assert_eq!(err.line, 2);
    }

    #[test]
    fn stray_equals_is_an_error() {
        let err = statements("M0 a\nM1 a = \n").unwrap_err();
        assert_eq!((err.line, err.found.as_str()), (2, "="));
    }

    #[test]
    fn annotation_only_statement_is_dropped() {
        assert!(statements("$ just a note\n").unwrap().is_empty());
    }
}
