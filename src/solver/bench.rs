//! The benchmark of `make bench-solver`: the same settle jobs (every state of a cell at one
//! corner and temperature) through ngspice (transient set-up and seeded operating point, in an
//! empty cache so that ngspice really runs) and through the own solver, one state at a time on
//! one thread each, with the measured ratio.

use std::time::Instant;

use anyhow::Result;

use super::native::{prepare, settle_state};
use crate::cell::leakage::{state_leakage_of, LeakageJob};
use crate::cell::states::Behaviour;
use crate::spice::Cache;

/// Times every state of the job; one line per state and a total, as text.
pub fn bench(cache: &Cache, job: &LeakageJob) -> Result<String> {
    let states = Behaviour::of(job.cell)?.states()?;
    let t0 = Instant::now();
    let prep = prepare(cache, job)?;
    let prep_s = t0.elapsed().as_secs_f64();
    let scratch = tempfile_dir()?;
    let fresh = Cache::at(scratch.path())?;
    let mut out = format!("{}: {} states (own-solver set-up from cached tables: {:.3} s)\n", job.describe(), states.len(), prep_s);
    let (mut own_total, mut ng_total) = (0.0, 0.0);
    for s in &states {
        let t = Instant::now();
        let own = settle_state(job, &prep, s)?;
        let own_s = t.elapsed().as_secs_f64();
        let t = Instant::now();
        let ng = state_leakage_of(&fresh, job, std::slice::from_ref(s), false)?;
        let ng_s = t.elapsed().as_secs_f64();
        own_total += own_s;
        ng_total += ng_s;
        out.push_str(&format!(
            "  {:<28} own {:.4} s ({:.4e} A)  ngspice {:.3} s ({:.4e} A)  ratio {:.0}x\n",
            s.label(),
            own_s,
            own.leakage.i_vdd,
            ng_s,
            ng[0].i_vdd,
            ng_s / own_s
        ));
    }
    out.push_str(&format!(
        "total: own {:.3} s, ngspice {:.3} s ({} ngspice processes): ngspice/own = {:.1}x (with the own set-up: {:.1}x)\n",
        own_total,
        ng_total,
        fresh.runs(),
        ng_total / own_total,
        ng_total / (own_total + prep_s)
    ));
    Ok(out)
}

/// A scratch folder for the benchmark's empty cache.
fn tempfile_dir() -> Result<TempDir> {
    let p = std::env::temp_dir().join(format!("jleak-bench-{}", std::process::id()));
    std::fs::create_dir_all(&p)?;
    Ok(TempDir(p))
}

struct TempDir(std::path::PathBuf);

impl TempDir {
    fn path(&self) -> &std::path::Path {
        &self.0
    }
}

impl Drop for TempDir {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}
