//! Device level: ngspice sweep tables and the fitted subthreshold models.
pub mod fit;
pub mod model;
pub mod table;
pub mod temperature;
