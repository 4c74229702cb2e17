//! Readers for the kit's SPICE netlists: the schematic CDL (`asap7sc7p5t_28_<flavour>.cdl`) and
//! the Calibre xACT extracted netlist (`asap7sc7p5t_28_<flavour>.sp`), plus flattening of an
//! extracted cell and rendering of ngspice-ready subckts.
//!
//! Readers never panic on malformed input; every error names the file and line.

mod cdl;
mod elements;
mod flatten;
mod lexer;
mod ngspice;
mod number;
mod pex;
mod reader;

pub use cdl::{parse_cdl, read_cdl};
pub use flatten::{flatten_extracted, FlatCell};
pub use ngspice::{extracted_to_ngspice, ngspice_device_name, ngspice_name, to_ngspice_subckt};
pub use pex::{parse_extracted, read_extracted};

use serde::{Deserialize, Serialize};

/// A FinFET: `M<name> drain gate source bulk model l=.. nfin=.. [w=..]`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// Gate length in metres.
    pub l: f64,
    pub nfin: u32,
    /// Drawn width in metres, if given (ignored by BSIM-CMG, which uses `nfin`).
    pub w: Option<f64>,
}

/// A subckt instance: `X<name> nodes... subckt`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub subckt: String,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub farads: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub ohms: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub capacitors: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
}

/// The subckts of one file, in file order.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Netlist {
    /// File name the netlist was read from, for messages.
    pub file: String,
    pub subckts: Vec<Subckt>,
}

impl Netlist {
    /// The subckt called `name` (SPICE names are case-insensitive).
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
    }

    /// Like [`Netlist::get`], but a missing subckt is an error naming the file.
    pub fn require(&self, name: &str) -> Result<&Subckt, NetlistError> {
        self.get(name).ok_or_else(|| NetlistError::NoSuchSubckt { file: self.file.clone(), name: name.to_string() })
    }
}

/// Why a netlist could not be read or used.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum NetlistError {
    #[error("{file} line {line}: expected {expected}, found `{found}`")]
    Syntax { file: String, line: usize, expected: String, found: String },
    #[error("{file} line {line}: .SUBCKT {name} without .ENDS")]
    Unterminated { file: String, line: usize, name: String },
    #[error("{file} line {line}: .SUBCKT {name} defined again (first on line {first})")]
    Duplicate { file: String, line: usize, name: String, first: usize },
    #[error("{file}: no subckt {name}")]
    NoSuchSubckt { file: String, name: String },
    #[error("{file}: instance {instance} in {parent}: {problem}")]
    BadInstance { file: String, parent: String, instance: String, problem: String },
    #[error("{file}: subckts {first} and {second} get the same ngspice name")]
    NameClash { file: String, first: String, second: String },
    #[error("{file}: ports {a} and {b} of {cell} are joined by a resistor of at most 1 mOhm")]
    ShortedPorts { file: String, cell: String, a: String, b: String },
}

/// The file name of `path`, for messages.
fn file_name(path: &std::path::Path) -> String {
    path.file_name().map_or_else(|| path.display().to_string(), |n| n.to_string_lossy().into_owned())
}
