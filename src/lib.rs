//! Jetstack Leakage: state-dependent leakage characterisation of ASAP7 sequential cells.
pub mod bench;
pub mod cell;
pub mod device;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod netlist;
pub mod report;
pub mod spec;
pub mod spice;
pub mod timing;
pub mod stack;
pub mod solver;
pub mod validate;
pub mod variant;
