//! Reading Liberty (`.lib`) files: a generic syntax tree ([`Group`]), a typed view of what the
//! project needs ([`Library`], [`Header`], [`Cell`]) and Liberty boolean expressions ([`Expr`]).

mod cell;
mod expr;
mod model;
mod parse;
mod syntax_error;
mod tree;
mod write;
pub mod writer;

#[cfg(test)]
mod kit_tests;

use std::path::Path;

use anyhow::Context;

pub use cell::{Cell, Direction, Ff, Latch, LeakagePower, PgPin, Pin, Statetable, StatetableRow};
pub use expr::{Expr, ExprError};
pub use model::{CapacitiveLoadUnit, Header, Library, OperatingConditions, PowerUnit, VoltageMap};
pub use parse::parse_group_tree;
pub use tree::{Attribute, AttributeValue, Group, Value};
pub use write::write_group;

/// A Liberty file that could not be read: where, and what was wrong.
#[derive(Clone, Debug, PartialEq, thiserror::Error)]
#[error("{file}:{line}: {message}")]
pub struct LibertyError {
    pub file: String,
    /// 1-based line.
    pub line: usize,
    pub message: String,
}

/// Reads and parses a Liberty file, plain text or gzip-compressed (`.gz`, as the kit ships most).
pub fn read_liberty(path: impl AsRef<Path>) -> anyhow::Result<Library> {
    let path = path.as_ref();
    let reading = || format!("reading Liberty file {}", path.display());
    let text = if path.extension().is_some_and(|e| e == "gz") {
        let mut text = String::new();
        let file = std::fs::File::open(path).with_context(reading)?;
        std::io::Read::read_to_string(&mut flate2::read::GzDecoder::new(file), &mut text).with_context(reading)?;
        text
    } else {
        std::fs::read_to_string(path).with_context(reading)?
    };
    Ok(parse_liberty(&text, &path.display().to_string())?)
}

/// Parses Liberty text; `file` is only used to name it in errors.
pub fn parse_liberty(text: &str, file: &str) -> Result<Library, LibertyError> {
    Library::from_group(&parse_group_tree(text, file)?, file)
}
