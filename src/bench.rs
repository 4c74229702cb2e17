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
use crate::spice::cache::RunRecord;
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
    /// Absent when skipped (it pays every failed run of the cold pass again).
    pub warm_forgetting_failures: Option<Pass>,
}

/// A folder under the system's temporary folder, removed when dropped.
pub(crate) struct Scratch(PathBuf);

impl Scratch {
    pub(crate) fn path(&self) -> &Path {
        &self.0
    }

    pub(crate) fn new(what: &str) -> Result<Scratch> {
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

/// One pass; its Liberty goes to `keep` (to compare the values of two builds), else to a
/// temporary folder.
fn pass(kit: &Kit, cache_dir: &Path, cells: &[CellInfo], pvts: &[Pvt], keep: Option<&Path>) -> Result<(Pass, usize)> {
    let cache = Cache::at(cache_dir)?;
    let scratch = Scratch::new("out")?;
    let out = keep.unwrap_or(&scratch.0);
    let (started, cpu) = (Instant::now(), children_cpu_seconds());
    let (written, merged) = write_liberty(kit, &cache, cells, pvts, Engine::Ngspice, out)?;
    let seconds = started.elapsed().as_secs_f64();
    let ngspice_cpu = children_cpu_seconds().zip(cpu).map_or(0.0, |(b, a)| b - a);
    let merged = merged.iter().map(|p| std::fs::read(p).with_context(|| format!("reading {}", p.display()))).collect::<Result<_>>()?;
    let states = written.iter().map(|w| w.states.len()).sum();
    Ok((Pass { seconds, ngspice_cpu, stats: cache.stats(), merged }, states))
}

/// Runs the flow for `cells` at `pvts` cold, warm, and warm without remembered failures; every
/// pass must write the same merged libraries, which the cold pass writes under `keep` if given.
/// `forget`: run the third pass.
pub fn measure(kit: &Kit, cells: &[CellInfo], pvts: &[Pvt], keep: Option<&Path>, forget: bool) -> Result<Measurement> {
    let cache = Scratch::new("cache")?;
    let (cold, states) = pass(kit, &cache.0, cells, pvts, keep)?;
    let (warm, _) = pass(kit, &cache.0, cells, pvts, None)?;
    let warm_forgetting_failures = if forget {
        let failed = cache.0.join("failed");
        if failed.is_dir() {
            std::fs::remove_dir_all(&failed).with_context(|| format!("removing {}", failed.display()))?;
        }
        Some(pass(kit, &cache.0, cells, pvts, None)?.0)
    } else {
        None
    };
    if warm.merged != cold.merged || warm_forgetting_failures.as_ref().is_some_and(|p| p.merged != cold.merged) {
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
        "| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | ngspice CPU s | longest chain CPU s | 8 / 2 quiet cores s (computed) | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for m in rows {
        let c = &m.cold.stats;
        s.push_str(&format!(
            "| {} | {} | {} | {:.1} | {} ({}) | {:.0} / {:.0} | {:.0} | {:.0} | {:.0} / {:.0} | {:.2} | {:.2} | {} | {} |\n",
            m.cells.len(),
            m.pvts.len(),
            m.states,
            m.cold.seconds,
            c.runs,
            c.failed_runs,
            c.run_seconds,
            c.failed_seconds,
            m.cold.ngspice_cpu,
            longest_chain(&m.cold.stats.log).1,
            on_cores(m, 8),
            on_cores(m, 2),
            m.cold.seconds / m.states as f64,
            m.warm.seconds,
            m.warm.stats.runs,
            m.warm_forgetting_failures.as_ref().map_or("-".into(), |p| format!("{:.1} ({})", p.seconds, p.stats.runs)),
        ));
    }
    s
}

/// Where the cold ngspice time of a measurement went, per deck template (CPU and wall time of
/// the ngspice processes), and the longest chain of decks that must run one after another.
pub fn profile(m: &Measurement) -> String {
    let mut s = format!("cold, {}:\n", m.cells.join(", "));
    for (template, t) in &m.cold.stats.by_template {
        s.push_str(&format!(
            "  decks/{template}: {} runs {:.1} s CPU ({:.1} s wall); {} failed {:.1} s CPU ({:.1} s wall); most CPU {:.1} s: {}\n",
            t.runs, t.cpu, t.seconds, t.failed, t.failed_cpu, t.failed_seconds, t.slowest.0, t.slowest.1
        ));
    }
    let (chain, cpu) = longest_chain(&m.cold.stats.log);
    s.push_str(&format!("  longest chain: {cpu:.1} s CPU: {chain}\n"));
    s
}

/// The chain of runs (successful or failed) with the most CPU time: a cell-corner's leakage
/// decks run one after another, its pin-capacitance deck (and its retries) beside them; the
/// leakage decks of a job share a label, a pin-capacitance deck's label ends in its step.
pub fn longest_chain(log: &[RunRecord]) -> (String, f64) {
    let mut chains = std::collections::BTreeMap::<String, f64>::new();
    for r in log {
        let label = r.label.split(", tmax").next().unwrap_or(&r.label);
        *chains.entry(format!("{} {label}", if r.template == "pin_cap.sp" { "pin_cap" } else { "leakage" })).or_default() += r.cpu;
    }
    chains.into_iter().max_by(|a, b| a.1.total_cmp(&b.1)).unwrap_or_default()
}

/// What `cores` quiet cores would take for a measurement, computed (not measured): the CPU
/// time shared out, but at least the longest chain.
pub fn on_cores(m: &Measurement, cores: usize) -> f64 {
    (m.cold.ngspice_cpu / cores as f64).max(longest_chain(&m.cold.stats.log).1)
}

fn load_average() -> String {
    std::fs::read_to_string("/proc/loadavg").unwrap_or_default().trim().to_string()
}

/// Measures the first `n` of `cells` for each `n` of `sizes`, printing each profile and the
/// table so far; the Liberty of each size's cold pass goes to `<keep>/<n>` if given.
pub fn run(kit: &Kit, cells: &[CellInfo], pvts: &[Pvt], sizes: &[usize], keep: Option<&Path>, forget: bool) -> Result<()> {
    let cores = std::thread::available_parallelism().map_or(0, |n| n.get());
    println!("{} threads (RAYON_NUM_THREADS), {cores} cores; ngspice single-threaded per process", rayon::current_num_threads());
    println!("load average before: {}", load_average());
    let mut rows = Vec::new();
    for &n in sizes {
        let chosen = cells.get(..n).with_context(|| format!("size {n}: only {} cells given", cells.len()))?;
        let m = measure(kit, chosen, pvts, keep.map(|k| k.join(n.to_string())).as_deref(), forget)?;
        print!("{}", profile(&m));
        println!("load average after: {}", load_average());
        rows.push(m);
        println!("{}", table(&rows));
    }
    Ok(())
}
