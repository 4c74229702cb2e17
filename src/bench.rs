//! `jleak bench`: the Liberty flow (state leakage and pin capacitance of every cell at every
//! corner, Liberty written and merged) on growing selections, each run cold (an empty private
//! cache), warm (the same cache again), and warm after the remembered failures were deleted
//! (what a rerun cost before failures were remembered). Prints wall time, ngspice runs and
//! their time per deck template, states, and time per state.

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Context, Result};

use crate::cell::catalogue::CellInfo;
use crate::cell::library::Engine;
use crate::flow::write_liberty;
use crate::kit::{Kit, Pvt};
use crate::spice::{children_cpu_seconds, Cache, CacheStats};

/// One run of the flow on one cache.
#[derive(Clone, Debug)]
pub struct Pass {
    pub seconds: f64,
    /// CPU time of the ngspice processes the pass started, s (0 where it cannot be read).
    pub ngspice_cpu: f64,
    pub stats: CacheStats,
    /// The merged libraries' text, to check that every pass writes the same bytes.
    pub merged: Vec<Vec<u8>>,
}

/// One selection, cold and warm.
#[derive(Clone, Debug)]
pub struct Measurement {
    pub cells: Vec<String>,
    pub pvts: Vec<Pvt>,
    pub states: usize,
    pub cold: Pass,
    pub warm: Pass,
    pub warm_forgetting_failures: Pass,
}

/// A folder under the system's temporary folder, removed when dropped.
struct Scratch(PathBuf);

impl Scratch {
    fn new(what: &str) -> Result<Scratch> {
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
        let dir = std::env::temp_dir().join(format!("jleak-bench-{what}-{}-{nanos}", std::process::id()));
        std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;
        Ok(Scratch(dir))
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn pass(kit: &Kit, cache_dir: &Path, cells: &[CellInfo], pvts: &[Pvt]) -> Result<(Pass, usize)> {
    let cache = Cache::at(cache_dir)?;
    let out = Scratch::new("out")?;
    let (started, cpu) = (Instant::now(), children_cpu_seconds());
    let (written, merged) = write_liberty(kit, &cache, cells, pvts, Engine::Ngspice, &out.0)?;
    let seconds = started.elapsed().as_secs_f64();
    let ngspice_cpu = children_cpu_seconds().zip(cpu).map_or(0.0, |(b, a)| b - a);
    let merged = merged.iter().map(|p| std::fs::read(p).with_context(|| format!("reading {}", p.display()))).collect::<Result<_>>()?;
    let states = written.iter().map(|w| w.states.len()).sum();
    Ok((Pass { seconds, ngspice_cpu, stats: cache.stats(), merged }, states))
}

/// Runs the flow for `cells` at `pvts` cold, warm, and warm without remembered failures; every
/// pass must write the same merged libraries.
pub fn measure(kit: &Kit, cells: &[CellInfo], pvts: &[Pvt]) -> Result<Measurement> {
    let cache = Scratch::new("cache")?;
    let (cold, states) = pass(kit, &cache.0, cells, pvts)?;
    let (warm, _) = pass(kit, &cache.0, cells, pvts)?;
    let failed = cache.0.join("failed");
    if failed.is_dir() {
        std::fs::remove_dir_all(&failed).with_context(|| format!("removing {}", failed.display()))?;
    }
    let (warm_forgetting_failures, _) = pass(kit, &cache.0, cells, pvts)?;
    if warm.merged != cold.merged || warm_forgetting_failures.merged != cold.merged {
        bail!("a warm pass wrote other Liberty than the cold pass");
    }
    Ok(Measurement {
        cells: cells.iter().map(|c| c.name.clone()).collect(),
        pvts: pvts.to_vec(),
        states,
        cold,
        warm,
        warm_forgetting_failures,
    })
}

/// The markdown table of measurements.
pub fn table(rows: &[Measurement]) -> String {
    let mut s = String::from(
        "| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | ngspice CPU s | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for m in rows {
        let c = &m.cold.stats;
        s.push_str(&format!(
            "| {} | {} | {} | {:.1} | {} ({}) | {:.0} / {:.0} | {:.0} | {:.2} | {:.2} | {} | {:.1} ({}) |\n",
            m.cells.len(),
            m.pvts.len(),
            m.states,
            m.cold.seconds,
            c.runs,
            c.failed_runs,
            c.run_seconds,
            c.failed_seconds,
            m.cold.ngspice_cpu,
            m.cold.seconds / m.states as f64,
            m.warm.seconds,
            m.warm.stats.runs,
            m.warm_forgetting_failures.seconds,
            m.warm_forgetting_failures.stats.runs,
        ));
    }
    s
}

/// Where the cold ngspice time of a measurement went, per deck template.
pub fn profile(m: &Measurement) -> String {
    let mut s = format!("cold, {}:\n", m.cells.join(", "));
    for (template, t) in &m.cold.stats.by_template {
        s.push_str(&format!(
            "  decks/{template}: {} runs {:.1} s ({:.2} s each); {} failed {:.1} s; slowest {:.1} s: {}\n",
            t.runs,
            t.seconds,
            t.seconds / t.runs.max(1) as f64,
            t.failed,
            t.failed_seconds,
            t.slowest.0,
            t.slowest.1
        ));
    }
    s
}

fn load_average() -> String {
    std::fs::read_to_string("/proc/loadavg").unwrap_or_default().trim().to_string()
}

/// Measures the first `n` of `cells` for each `n` of `sizes`, printing each profile and the
/// table so far.
pub fn run(kit: &Kit, cells: &[CellInfo], pvts: &[Pvt], sizes: &[usize]) -> Result<()> {
    let cores = std::thread::available_parallelism().map_or(0, |n| n.get());
    println!("{} threads (RAYON_NUM_THREADS), {cores} cores; ngspice single-threaded per process", rayon::current_num_threads());
    println!("load average before: {}", load_average());
    let mut rows = Vec::new();
    for &n in sizes {
        let chosen = cells.get(..n).with_context(|| format!("size {n}: only {} cells given", cells.len()))?;
        let m = measure(kit, chosen, pvts)?;
        print!("{}", profile(&m));
        println!("load average after: {}", load_average());
        rows.push(m);
        println!("{}", table(&rows));
    }
    Ok(())
}
