//! The Liberty flow under interruption and sharing: a run killed with SIGKILL after some of its
//! ngspice runs have landed in the cache, then restarted, writes the same bytes as an
//! uninterrupted run; two runs at once on one cold cache both do too, running each deck once
//! between them. Each run has its own cold cache in a temporary folder (DHLx1 R at SS 150 C:
//! a few ngspice runs).

use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::time::Duration;

const ARGS: [&str; 9] = ["liberty", "--cell", "DHLx1", "--flavour", "R", "--corner", "SS", "--temp", "150"];

fn jleak(cache: &Path, out: &Path) -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_jleak"));
    c.args(ARGS).arg("--out").arg(out).env("JLEAK_CACHE", cache).env("RAYON_NUM_THREADS", "2");
    c
}

/// Runs `c` to success; returns the number of ngspice processes it reports having started.
fn finish(mut c: Command) -> usize {
    let out = c.output().expect("starting jleak");
    assert!(out.status.success(), "jleak failed: {}", String::from_utf8_lossy(&out.stderr));
    processes(&out.stderr)
}

/// `N ngspice processes, T s` from jleak's last line.
fn processes(stderr: &[u8]) -> usize {
    let text = String::from_utf8_lossy(stderr);
    let line = text.lines().rev().find(|l| l.contains("ngspice processes")).unwrap_or_else(|| panic!("no process count: {text}"));
    line.split_whitespace().next().unwrap().parse().unwrap()
}

/// Every file under `dir` (none if it does not exist), by path relative to it, with its bytes.
fn files(dir: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut out = Vec::new();
    let mut todo: Vec<PathBuf> = dir.is_dir().then(|| dir.to_path_buf()).into_iter().collect();
    while let Some(d) = todo.pop() {
        for e in std::fs::read_dir(&d).unwrap() {
            let p = e.unwrap().path();
            if p.is_dir() {
                todo.push(p);
            } else {
                out.push((p.strip_prefix(dir).unwrap().to_path_buf(), std::fs::read(&p).unwrap()));
            }
        }
    }
    out.sort();
    out
}

fn entries(cache: &Path) -> usize {
    std::fs::read_dir(cache.join("runs")).map(|d| d.count()).unwrap_or(0)
}

/// SIGKILL to the process group of `child` (jleak and the ngspice processes it started).
fn kill_group(child: &mut Child) {
    let status = Command::new("kill").args(["-KILL", "--", &format!("-{}", child.id())]).status().unwrap();
    assert!(status.success());
    child.wait().unwrap();
}

#[test]
fn killed_and_restarted_or_shared_runs_write_the_same_liberty() {
    use std::os::unix::process::CommandExt;
    let tmp = tempfile::tempdir().unwrap();
    let dir = |n: &str| tmp.path().join(n);

    let alone = finish(jleak(&dir("cache-ref"), &dir("ref")));
    let reference = files(&dir("ref"));
    assert_eq!(reference.len(), 2, "one cell file and one merged library: {:?}", reference.iter().map(|f| &f.0).collect::<Vec<_>>());

    // killed once the first ngspice run has landed in the cache, then run again; the wait ends
    // when an entry lands or when jleak ends (its runs are limited by counts, and a hung
    // ngspice by the runner's hang-breaker), never after a time of its own
    let mut child = jleak(&dir("cache-kill"), &dir("killed")).process_group(0).spawn().unwrap();
    while entries(&dir("cache-kill")) == 0 {
        assert!(child.try_wait().unwrap().is_none(), "jleak finished before any cache entry was seen");
        std::thread::sleep(Duration::from_millis(10));
    }
    kill_group(&mut child);
    let landed = entries(&dir("cache-kill"));
    let left: Vec<_> = files(&dir("killed")).into_iter().filter(|(p, _)| p.extension().is_some_and(|e| e == "lib")).collect();
    assert!(left.is_empty(), "a killed run left Liberty behind: {:?}", left.iter().map(|f| &f.0).collect::<Vec<_>>());
    finish(jleak(&dir("cache-kill"), &dir("killed")));
    assert!(entries(&dir("cache-kill")) > landed, "the restart ran the rest");
    assert!(files(&dir("killed")) == reference, "restarted run differs from the uninterrupted one");

    // two runs at once on one cold cache: between them each deck runs once (both may probe
    // the ngspice version)
    let piped = |mut c: Command| c.stderr(std::process::Stdio::piped()).spawn().unwrap();
    let a = piped(jleak(&dir("cache-shared"), &dir("a")));
    let b = piped(jleak(&dir("cache-shared"), &dir("b")));
    let mut together = 0;
    for child in [a, b] {
        let out = child.wait_with_output().unwrap();
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        together += processes(&out.stderr);
    }
    assert!((alone..=alone + 1).contains(&together), "{together} ngspice processes for two runs sharing a cache, {alone} for one");
    assert!(files(&dir("a")) == reference, "first of two concurrent runs differs");
    assert!(files(&dir("b")) == reference, "second of two concurrent runs differs");
    println!("killed after {landed} cache entries; restart, and two runs sharing a cache ({together} ngspice processes, {alone} alone), wrote the reference bytes");
}
