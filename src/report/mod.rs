//! Report writing: statistics, histograms and the markdown reports in reports/.
pub mod stats;
