//! The project's own transient solver for the settling of a cell's off networks: device tables
//! from ngspice ([`table`]), interpolated device currents ([`device`]), the cell's circuit
//! ([`circuit`]), backward-Euler MNA with Newton and adaptive steps ([`transient`]), state
//! leakage of a whole cell ([`native`]) and its proof against ngspice ([`proof`]).
pub mod interp;
pub mod table;
pub mod device;
pub mod circuit;
pub mod transient;
pub mod native;
pub mod command;
pub mod proof;
pub mod waveform;
pub mod bench;
pub mod report;
