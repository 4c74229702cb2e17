//! The generic Liberty syntax tree: groups holding attributes and further groups.

use serde::Serialize;

/// `kind (names) { attributes and groups }`, e.g. `cell (DFFHQNx1_ASAP7_75t_R) { ... }`.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    /// 1-based line of the group's keyword.
    pub line: usize,
}

/// `name : value ;` or `name (v1, v2, ...) ;`.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Attribute {
    pub name: String,
    pub value: AttributeValue,
    /// 1-based line of the attribute's name.
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum AttributeValue {
    /// `name : value ;`
    Simple(Value),
    /// `name (v1, v2, ...) ;`
    Complex(Vec<Value>),
}

/// One value as written, without its quotes; line continuations inside quotes are removed.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
}

impl Value {
    /// The value as a number, if it is one.
    pub fn number(&self) -> Option<f64> {
        self.text.trim().parse().ok()
    }
}

impl Group {
    /// The last simple attribute called `name` (a later one overrides an earlier one).
    pub fn simple(&self, name: &str) -> Option<(&Value, usize)> {
        self.attributes.iter().rev().find_map(|a| match &a.value {
            AttributeValue::Simple(v) if a.name == name => Some((v, a.line)),
            _ => None,
        })
    }

    /// All complex attributes called `name`, in file order.
    pub fn complex<'a>(&'a self, name: &'a str) -> impl Iterator<Item = (&'a [Value], usize)> + 'a {
        self.attributes.iter().filter_map(move |a| match &a.value {
            AttributeValue::Complex(v) if a.name == name => Some((v.as_slice(), a.line)),
            _ => None,
        })
    }

    /// The subgroups of one kind, in file order.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}
