//! `make bench-liberty`: the Liberty parser on the kit's sequential library (R, TT) and on the
//! same library with its cells repeated 2, 4 and 8 times in one file: parse time of each, best
//! of five, per megabyte, and against the single file as a ratio (a linear parser gives ratios
//! near 2, 4 and 8). A benchmark: it prints what it measured and asserts no time.

use anyhow::{Context, Result};
use jleak::kit::{Corner, Flavour, Kit};
use jleak::liberty::parse_group_tree;

fn main() -> Result<()> {
    let kit = Kit::from_env()?;
    let path = kit.seq_liberty(Flavour::R, Corner::TT)?;
    let text = std::fs::read_to_string(&path)?;
    // the library's header, its cell groups, and its closing brace
    let first = text.find("\n  cell (").or_else(|| text.find("\ncell (")).context("no cell group in the kit library")?;
    let last = text.rfind('}').context("no closing brace")?;
    let (head, cells, tail) = (&text[..first], &text[first..last], &text[last..]);
    let best = |t: &str| -> Result<(f64, usize)> {
        let mut best = f64::INFINITY;
        let mut groups = 0;
        for _ in 0..5 {
            let t0 = std::time::Instant::now();
            let tree = parse_group_tree(t, "bench")?;
            best = best.min(t0.elapsed().as_secs_f64());
            groups = tree.groups_of("cell").count();
        }
        Ok((best, groups))
    };
    println!("Liberty parser on {} ({} bytes), best of five after a warm-up pass", path.display(), text.len());
    // a warm-up pass: the first parses of a process pay for page faults and the allocator
    best(&format!("{head}{}{tail}", cells.repeat(8)))?;
    let mut base = None;
    for k in [1usize, 2, 4, 8] {
        let t = format!("{head}{}{tail}", cells.repeat(k));
        let (secs, groups) = best(&t)?;
        let one = *base.get_or_insert(secs);
        println!(
            "x{k}: {} bytes, {groups} cell groups, {:.1} ms, {:.1} ms per MB, {:.2} times the single file",
            t.len(),
            secs * 1e3,
            secs * 1e3 / (t.len() as f64 / 1e6),
            secs / one
        );
    }
    Ok(())
}
