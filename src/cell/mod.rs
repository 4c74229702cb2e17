//! Cells: the catalogue of product cells read from the kit.
pub mod catalogue;
pub mod states;
pub mod pin_cap;
pub mod leakage;
pub mod components;
pub mod library;
pub mod reference_inverter;
