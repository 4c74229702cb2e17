//! Device level: ngspice sweep tables and the fitted subthreshold models.
pub mod model;
pub mod table;
