//! Running ngspice: deck templates (`decks/`), the batch runner and its content-hash cache.
//!
//! - [`deck`]: the deck templates, `{{name}}` rendering, and the `wrdata` table reader;
//! - [`runner`]: one `ngspice -b` process per deck in its own temporary folder, with failure
//!   detection and a process counter;
//! - [`cache`]: run outputs stored under `.cache/jleak` (or `$JLEAK_CACHE`), keyed by the
//!   SHA-256 of the deck text, every included file and the ngspice version.
pub mod cache;
pub mod deck;
pub mod lock;
pub mod runner;

pub use cache::{Cache, CacheStats};
pub use deck::{render, Deck, WrTable};
pub use runner::{children_cpu_seconds, judge, ngspice_runs, Ending, Ngspice, Outcome, RunFailed, RunOutput};
