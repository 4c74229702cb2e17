//! Cells: the catalogue of product cells read from the kit.
pub mod catalogue;
