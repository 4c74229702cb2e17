//! The error type shared by the `nom` parsers of Liberty files and expressions.

use nom::error::{ErrorKind, ParseError};
use nom::IResult;

/// What the parser wanted, and where it stood.
#[derive(Debug)]
pub(super) struct SyntaxError<'a> {
    pub at: &'a str,
    pub expected: String,
    origin: Origin,
}

/// Who wrote `expected`, which decides whether an enclosing [`expect`] may rename it.
#[derive(Debug, PartialEq)]
enum Origin {
    /// A bare nom combinator: only nom's own name for it.
    Nom,
    /// An [`expect`].
    Named,
    /// [`fail`], which knows best.
    Explicit,
}

impl<'a> ParseError<&'a str> for SyntaxError<'a> {
    fn from_error_kind(at: &'a str, kind: ErrorKind) -> Self {
        SyntaxError {
            at,
            expected: kind.description().to_string(),
            origin: Origin::Nom,
        }
    }
    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

pub(super) type Res<'a, T> = IResult<&'a str, T, SyntaxError<'a>>;

pub(super) fn fail<'a, T>(at: &'a str, expected: impl Into<String>) -> Res<'a, T> {
    Err(nom::Err::Failure(SyntaxError {
        at,
        expected: expected.into(),
        origin: Origin::Explicit,
    }))
}

/// Names what `parser` expects when it fails through a bare nom combinator, or at its start
/// unless [`fail`] gave the reason.
pub(super) fn expect<'a, T>(
    what: &'static str,
    mut parser: impl FnMut(&'a str) -> Res<'a, T>,
) -> impl FnMut(&'a str) -> Res<'a, T> {
    move |i| {
        parser(i).map_err(|e| {
            e.map(|mut s| {
                let at_start = s.at.len() == i.len();
                if s.origin == Origin::Nom || (at_start && s.origin == Origin::Named) {
                    s.expected = what.to_string();
                    s.origin = Origin::Named;
                }
                s
            })
        })
    }
}

pub(super) fn found(at: &str) -> String {
    match at.lines().next() {
        None => "end of file".to_string(),
        Some(line) => format!("'{}'", line.chars().take(40).collect::<String>()),
    }
}
