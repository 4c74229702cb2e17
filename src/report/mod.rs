//! Report writing: statistics, histograms and the markdown reports in reports/.
pub mod device_fit;
pub mod stack_model;
pub mod stats;
pub mod liberty;
pub mod components;
pub mod solver;
pub mod status;
