//! Running ngspice: deck templates (`decks/`), the batch runner and its content-hash cache.
//!
//! - [`deck`]: the deck templates, `{{name}}` rendering, and the `wrdata` table reader;
//! - [`runner`]: one `ngspice -b` process per deck in its own temporary folder, with failure
//!   detection and a process counter;
//! - [`cache`]: run outputs stored under `.cache/jleak` (or `$JLEAK_CACHE`), keyed by the
//!   SHA-256 of the deck text, every included file and the ngspice version.
//! - [`limits`]: the count limits every deck states (no limit in seconds), and the counts a
//!   run reports;
//! - [`ladder`]: rungs of settings tried in order, moving on by the kind of a failure.
pub mod cache;
pub mod deck;
pub mod ladder;
pub mod limits;
pub mod lock;
pub mod runner;

pub use cache::{Cache, CacheStats};
pub use deck::{render, Deck, WrTable};
pub use ladder::{Failure, Ladder, LadderFailed};
pub use limits::{Counts, Limits};
pub use runner::{children_cpu_seconds, judge, ngspice_runs, Ending, FailKind, Ngspice, Outcome, RunFailed, RunOutput};
