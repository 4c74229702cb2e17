//! Device level: ngspice sweep tables and the fitted subthreshold models.
pub mod table;
