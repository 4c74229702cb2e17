//! `make bench-sweep`: the device sweep of R at TT, coarse and full, cold (a private, empty
//! ngspice cache) and then warm (the same cache): wall time of each pass, the ngspice
//! processes each ran, warm against cold as a ratio, and the cache entry's size per bias
//! point. A benchmark: it prints what it measured and asserts no time.

use anyhow::{ensure, Result};
use jleak::device::table::{sweep_deck, sweep_devices_spec, SweepSpec};
use jleak::kit::{Corner, Flavour, Kit};
use jleak::spice::Cache;

fn main() -> Result<()> {
    let (flavour, corner) = (Flavour::R, Corner::TT);
    let kit = Kit::from_env()?;
    let dir = tempfile::tempdir()?;
    let cache = Cache::at(dir.path())?;
    println!("device sweep of {flavour} at {corner}, cold (empty private cache) then warm (same cache)");
    for (name, spec) in [("coarse", SweepSpec::coarse()), ("full", SweepSpec::full())] {
        let runs = cache.runs();
        let t0 = std::time::Instant::now();
        let [n, p] = sweep_devices_spec(&kit, flavour, corner, &spec, &cache)?;
        let cold = t0.elapsed().as_secs_f64();
        let cold_runs = cache.runs() - runs;
        let t1 = std::time::Instant::now();
        sweep_devices_spec(&kit, flavour, corner, &spec, &cache)?;
        let warm = t1.elapsed().as_secs_f64();
        let warm_runs = cache.runs() - runs - cold_runs;
        ensure!(n.points.len() == spec.points() && p.points.len() == spec.points(), "{name}: {} and {} points, expected {} per type", n.points.len(), p.points.len(), spec.points());
        let deck = sweep_deck(&kit, &kit.model_card(corner)?, flavour, corner, &spec)?;
        let Some(size) = cache.entry_size(&deck)? else { anyhow::bail!("{name}: the sweep left no cache entry") };
        println!(
            "{name}: {} points per type; cold {cold:.2} s ({cold_runs} ngspice), warm {warm:.3} s ({warm_runs} ngspice), warm/cold {:.4}; cache entry {:.2} MB, {:.1} bytes per bias point",
            spec.points(),
            warm / cold,
            size as f64 / 1e6,
            size as f64 / (2 * spec.points()) as f64
        );
    }
    Ok(())
}
