//! Planted faults, shared by the tests that plant them: each a patch applied to a copy (of a
//! written library, or of the netlist it is written from), never a switch in the product.

pub mod leakage;
pub mod timing;
