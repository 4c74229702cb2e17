//! Series stacks: the model solver and the ngspice reference.
pub mod solver;
pub mod ngspice;
pub mod proof;
