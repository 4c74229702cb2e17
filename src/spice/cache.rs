//! Content-hash cache of ngspice runs.
//!
//! An entry is the [`RunOutput`] of one deck, stored as gzip-compressed JSON in
//! `<cache>/runs/<sha256>.json.gz`. The key is the SHA-256 of the rendered deck text, the
//! contents of every included file and of the OSDI binary, the list of expected outputs and
//! the ngspice version line: any change to one of them misses the cache. Entries are written
//! to a temporary file in the same folder and renamed into place, so parallel runs and
//! interrupted runs never leave a partial entry.
//!
//! A failed run that would fail again ([`RunFailed::repeats`]: ngspice exited on its own,
//! within the count limits its deck states) is remembered as well, as its [`Outcome`] (exit,
//! log, output files) in `<cache>/failed-v2/<sha256>.json.gz`: a rerun of a failing settings
//! ladder then costs no ngspice time. A remembered outcome is judged again by the runner's
//! current rules on every use (a changed rule is never stale). A hang (a stop by the wall-clock
//! hang-breaker) or a signal depends on the machine and is never remembered. Failures written
//! by earlier versions, under CPU-time limits, lie in `<cache>/failed/` and are never read.
//!
//! The ngspice version is found with `ngspice -v` once per executable (path, size, mtime)
//! and remembered in `<cache>/ngspice-version-<hash>.txt`, so a warm cache starts no ngspice
//! process at all.

use std::io::{Read, Write};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};

use super::deck::Deck;
use super::lock::RunLock;
use super::limits::Counts;
use super::runner::{judge, FailKind, Ngspice, Outcome, RunFailed, RunOutput};

static TMP_SEQ: AtomicUsize = AtomicUsize::new(0);

/// The run cache. Counts the ngspice processes started and the hits served through it.
#[derive(Debug)]
pub struct Cache {
    dir: PathBuf,
    runs: AtomicUsize,
    hits: AtomicUsize,
    failed_runs: AtomicUsize,
    failed_hits: AtomicUsize,
    /// ngspice time per deck template.
    times: std::sync::Mutex<std::collections::BTreeMap<String, TemplateTime>>,
    /// Every ngspice run of a deck, in the order they ended.
    log: std::sync::Mutex<Vec<RunRecord>>,
}

/// One ngspice run of a deck: template, label, CPU and wall time, success (or the kind of its
/// failure) and what ngspice counted.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct RunRecord {
    pub template: String,
    pub label: String,
    pub cpu: f64,
    pub wall: f64,
    pub ok: bool,
    pub kind: Option<FailKind>,
    pub counts: Counts,
    /// The deck's limit on time points per analysis.
    pub points_limit: u64,
}

/// ngspice runs of one deck template and their wall time, successful and failed.
#[derive(Clone, Debug, Default, PartialEq, serde::Serialize)]
pub struct TemplateTime {
    pub runs: usize,
    pub seconds: f64,
    pub failed: usize,
    pub failed_seconds: f64,
    /// ngspice CPU time of the successful and of the failed runs, s.
    pub cpu: f64,
    pub failed_cpu: f64,
    /// The run with the most CPU time (successful or not): CPU seconds and deck.
    pub slowest: (f64, String),
}

/// What a cache has done so far (for benchmarks and run notes).
#[derive(Clone, Debug, Default, PartialEq, serde::Serialize)]
pub struct CacheStats {
    /// ngspice processes started (deck runs and version probes).
    pub runs: usize,
    /// Runs served from stored outputs.
    pub hits: usize,
    /// Deck runs that failed.
    pub failed_runs: usize,
    /// Failures served from stored failures.
    pub failed_hits: usize,
    /// Seconds of ngspice wall time in runs that succeeded, and in runs that failed (summed
    /// over parallel runs).
    pub run_seconds: f64,
    pub failed_seconds: f64,
    /// The same per deck template (`cell_tran.sp`, ...).
    pub by_template: Vec<(String, TemplateTime)>,
    /// Every ngspice run of a deck.
    pub log: Vec<RunRecord>,
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// Writes `data` to `path` atomically: a temporary file in the same folder, then a rename. A
/// reader (or a run that was killed while writing) sees the old file or the new one, never
/// part of one. Used for cache entries and for every output file (Liberty, reports).
pub fn write_atomic(path: impl AsRef<Path>, data: impl AsRef<[u8]>) -> Result<()> {
    let (path, data) = (path.as_ref(), data.as_ref());
    let dir = path.parent().with_context(|| format!("{}: not a file path", path.display()))?;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let tmp = dir.join(format!(
        ".{}.tmp-{}-{}",
        path.file_name().and_then(|n| n.to_str()).unwrap_or("entry"),
        std::process::id(),
        TMP_SEQ.fetch_add(1, Ordering::SeqCst)
    ));
    let res = (|| -> Result<()> {
        let mut f = std::fs::File::create(&tmp).with_context(|| format!("creating {}", tmp.display()))?;
        f.write_all(data).with_context(|| format!("writing {}", tmp.display()))?;
        f.sync_all().ok();
        std::fs::rename(&tmp, path).with_context(|| format!("renaming {} to {}", tmp.display(), path.display()))
    })();
    if res.is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
    res
}

fn field(h: &mut Sha256, tag: &str, data: &[u8]) {
    h.update(tag.as_bytes());
    h.update((data.len() as u64).to_le_bytes());
    h.update(data);
}

/// The cache key proper (see [`Cache::key`]).
fn content_key(version: &str, deck: &Deck) -> Result<String> {
    let mut h = Sha256::new();
    field(&mut h, "jleak-spice-cache-v1", b"");
    field(&mut h, "version", version.as_bytes());
    field(&mut h, "template", deck.template.as_bytes());
    field(&mut h, "deck", deck.text.as_bytes());
    for o in &deck.outputs {
        field(&mut h, "output", o.as_bytes());
    }
    for inc in deck.includes.iter().chain(std::iter::once(&deck.osdi)) {
        let data =
            std::fs::read(inc).with_context(|| format!("{}: reading included file {}", deck.describe(), inc.display()))?;
        field(&mut h, "include", &data);
    }
    Ok(hex(&h.finalize()))
}

/// The index key of a deck: [`content_key`]'s fields with each file's identity in place of its
/// contents; and the end of the clock tick of the latest change (modification or status
/// change) of those files, as (seconds, nanoseconds): a file whose times have no sub-second
/// part (a file system with whole-second timestamps, or the kit's files, stamped at 1 s) may
/// have changed at any moment of that second, so its tick ends at the next whole second.
fn identity_key(version: &str, deck: &Deck) -> Result<(String, (i64, i64))> {
    use std::os::unix::fs::MetadataExt;
    let mut h = Sha256::new();
    field(&mut h, "jleak-spice-index-v1", b"");
    field(&mut h, "version", version.as_bytes());
    field(&mut h, "template", deck.template.as_bytes());
    field(&mut h, "deck", deck.text.as_bytes());
    for o in &deck.outputs {
        field(&mut h, "output", o.as_bytes());
    }
    let mut latest = (i64::MIN, 0);
    for inc in deck.includes.iter().chain(std::iter::once(&deck.osdi)) {
        let m = std::fs::metadata(inc).with_context(|| format!("{}: reading included file {}", deck.describe(), inc.display()))?;
        let changed = (m.ctime(), m.ctime_nsec()).max((m.mtime(), m.mtime_nsec()));
        let tick_end = if m.ctime_nsec() == 0 && m.mtime_nsec() == 0 { (changed.0 + 1, 0) } else { changed };
        latest = latest.max(tick_end);
        let id = format!(
            "{}\0{}\0{}\0{}\0{}.{}\0{}.{}",
            inc.display(),
            m.dev(),
            m.ino(),
            m.size(),
            m.mtime(),
            m.mtime_nsec(),
            m.ctime(),
            m.ctime_nsec()
        );
        field(&mut h, "file", id.as_bytes());
    }
    Ok((hex(&h.finalize()), latest))
}

impl Cache {
    /// `<repo>/.cache/jleak`.
    pub fn default_dir() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(".cache").join("jleak")
    }

    /// The cache in `$JLEAK_CACHE`, or in [`Cache::default_dir`] when that is unset.
    pub fn from_env() -> Result<Cache> {
        match std::env::var_os("JLEAK_CACHE") {
            Some(d) if !d.is_empty() => Cache::at(PathBuf::from(d)),
            _ => Cache::at(Cache::default_dir()),
        }
    }

    /// A cache in `dir` (created if needed).
    pub fn at(dir: impl Into<PathBuf>) -> Result<Cache> {
        let dir = dir.into();
        std::fs::create_dir_all(dir.join("runs")).with_context(|| format!("creating cache folder {}", dir.display()))?;
        let zero = || AtomicUsize::new(0);
        Ok(Cache { dir, runs: zero(), hits: zero(), failed_runs: zero(), failed_hits: zero(), times: Default::default(), log: Default::default() })
    }

    pub fn dir(&self) -> &Path {
        &self.dir
    }

    /// ngspice processes started through this cache (deck runs and version probes).
    pub fn runs(&self) -> usize {
        self.runs.load(Ordering::SeqCst)
    }

    /// Runs served from the cache.
    pub fn hits(&self) -> usize {
        self.hits.load(Ordering::SeqCst)
    }

    /// Counters of runs, hits and failures, and ngspice time.
    pub fn stats(&self) -> CacheStats {
        let get = |a: &AtomicUsize| a.load(Ordering::SeqCst);
        let by_template: Vec<(String, TemplateTime)> =
            self.times.lock().map(|t| t.iter().map(|(k, v)| (k.clone(), v.clone())).collect()).unwrap_or_default();
        CacheStats {
            runs: get(&self.runs),
            hits: get(&self.hits),
            failed_runs: get(&self.failed_runs),
            failed_hits: get(&self.failed_hits),
            run_seconds: by_template.iter().map(|t| t.1.seconds).sum(),
            failed_seconds: by_template.iter().map(|t| t.1.failed_seconds).sum(),
            by_template,
            log: self.log.lock().map(|l| l.clone()).unwrap_or_default(),
        }
    }

    /// ngspice's version line, remembered per executable (path, size, mtime).
    pub fn ngspice_version(&self, ng: &Ngspice) -> Result<String> {
        let exe = ng.exe.canonicalize().unwrap_or_else(|_| ng.exe.clone());
        let meta = std::fs::metadata(&exe).with_context(|| format!("reading {}", exe.display()))?;
        let mtime = meta
            .modified()
            .ok()
            .and_then(|t| t.duration_since(std::time::UNIX_EPOCH).ok())
            .map(|d| d.as_nanos())
            .unwrap_or(0);
        let id = Sha256::digest(format!("{}\0{}\0{}", exe.display(), meta.len(), mtime).as_bytes());
        let memo = self.dir.join(format!("ngspice-version-{}.txt", &hex(&id)[..16]));
        if let Ok(v) = std::fs::read_to_string(&memo) {
            if !v.trim().is_empty() {
                return Ok(v.trim().to_string());
            }
        }
        self.runs.fetch_add(1, Ordering::SeqCst);
        let v = ng.probe_version()?;
        write_atomic(&memo, v.as_bytes())?;
        Ok(v)
    }

    /// The cache key of a deck: hex SHA-256 of the ngspice version, the template name, the
    /// deck text, the expected outputs and the contents of every included file and the OSDI
    /// binary. Hashing the contents (the OSDI binary is 0.75 MB) was half the time of a warm
    /// run, so the key is also remembered in `<cache>/index/`, under a hash of the same fields
    /// with each file's identity (path, device, inode, size, modification and change times) in
    /// place of its contents; an edited or replaced file has another identity.
    ///
    /// A change within one tick of the file system's clock can leave the times as they were,
    /// so a key is remembered only for files whose last change came before a stamp file written
    /// in the index just before their contents were read: any later change then gets a change
    /// time at or after the stamp's, and so another identity. No time window is involved.
    pub fn key(&self, ng: &Ngspice, deck: &Deck) -> Result<String> {
        let version = self.ngspice_version(ng)?;
        let (quick, latest) = identity_key(&version, deck)?;
        let index = self.dir.join("index").join(&quick);
        if let Ok(k) = std::fs::read_to_string(&index) {
            if k.len() == 64 && k.bytes().all(|b| b.is_ascii_hexdigit()) {
                return Ok(k);
            }
        }
        let stamp = self.stamp();
        let k = content_key(&version, deck)?;
        // only an optimisation: a key that could not be remembered is computed again next time
        if stamp.is_some_and(|stamp| latest < stamp) {
            let _ = write_atomic(&index, &k);
        }
        Ok(k)
    }

    /// The file system's time now, as the modification time (seconds, nanoseconds) of a stamp
    /// file written (and removed) in the index folder; `None` where it cannot be written.
    fn stamp(&self) -> Option<(i64, i64)> {
        use std::os::unix::fs::MetadataExt;
        let dir = self.dir.join("index");
        std::fs::create_dir_all(&dir).ok()?;
        let path = dir.join(format!(".stamp-{}-{}", std::process::id(), TMP_SEQ.fetch_add(1, Ordering::SeqCst)));
        std::fs::write(&path, b"").ok()?;
        let at = std::fs::metadata(&path).ok().map(|m| (m.mtime(), m.mtime_nsec()));
        let _ = std::fs::remove_file(&path);
        at
    }

    fn entry_path(&self, key: &str) -> PathBuf {
        self.dir.join("runs").join(format!("{key}.json.gz"))
    }

    /// Where a failure is remembered: `failed-v2/`, the store of failures under count limits
    /// (`failed/` held those of the CPU-time limits, and is not read).
    fn failure_path(&self, key: &str) -> PathBuf {
        self.dir.join("failed-v2").join(format!("{key}.json.gz"))
    }

    fn load<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T> {
        let f = std::fs::File::open(path)?;
        let mut s = String::new();
        flate2::read::GzDecoder::new(f).read_to_string(&mut s)?;
        Ok(serde_json::from_str(&s)?)
    }

    fn store<T: serde::Serialize>(path: &Path, value: &T) -> Result<()> {
        let json = serde_json::to_vec(value)?;
        let mut gz = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        gz.write_all(&json)?;
        write_atomic(path, &gz.finish()?)
    }

    /// The deck's outputs: from the cache when an entry exists, else from a new ngspice run,
    /// which is then stored. While another process (or thread) runs the same deck, this waits
    /// for its entry rather than running it again ([`RunLock`]).
    pub fn run(&self, deck: &Deck) -> Result<RunOutput> {
        let ng = Ngspice::locate()?;
        let key = self.key(&ng, deck)?;
        // no run of the holder outlives the hang-breaker (a lock taken over a moment early at
        // worst runs the deck twice, which the atomic entries make harmless)
        let stale_after = deck.limits.hang;
        loop {
            if let Some(stored) = self.stored(deck, &key) {
                return stored;
            }
            if let Some(_lock) = RunLock::take(&self.dir, &key, stale_after)? {
                // the holder before may have stored its result between the look and the lock
                return match self.stored(deck, &key) {
                    Some(stored) => stored,
                    None => self.fresh(&ng, deck, &key),
                };
            }
            std::thread::sleep(std::time::Duration::from_millis(100));
        }
    }

    /// The stored result of a deck: its entry, or a remembered failure that still holds.
    fn stored(&self, deck: &Deck, key: &str) -> Option<Result<RunOutput>> {
        let path = self.entry_path(key);
        if path.is_file() {
            match Cache::load(&path) {
                Ok(out) => {
                    self.hits.fetch_add(1, Ordering::SeqCst);
                    return Some(Ok(out));
                }
                Err(e) => eprintln!("jleak: unreadable cache entry {} ({e}); running ngspice again", path.display()),
            }
        }
        let failed = self.failure_path(key);
        // a remembered failure is judged again by today's rules
        let outcome = Cache::load::<Outcome>(&failed).ok()?;
        Some(match judge(deck, &outcome) {
            Ok(out) => {
                self.hits.fetch_add(1, Ordering::SeqCst);
                let _ = std::fs::remove_file(&failed);
                Cache::store(&path, &out).map(|()| out)
            }
            Err(f) => {
                self.failed_hits.fetch_add(1, Ordering::SeqCst);
                let message = format!("{}\n  (failure remembered in {})", without_run_dir(&f.message, &outcome, &failed), failed.display());
                Err(RunFailed { message, ..f }.into())
            }
        })
    }

    /// Runs the deck in ngspice and stores its result (or its remembered failure).
    fn fresh(&self, ng: &Ngspice, deck: &Deck, key: &str) -> Result<RunOutput> {
        let (path, failed) = (self.entry_path(key), self.failure_path(key));
        self.runs.fetch_add(1, Ordering::SeqCst);
        let started = std::time::Instant::now();
        let outcome = ng.execute(deck)?;
        let result = judge(deck, &outcome);
        let seconds = started.elapsed().as_secs_f64();
        if let Ok(mut times) = self.times.lock() {
            let t = times.entry(deck.template.clone()).or_default();
            let cpu = outcome.cpu.unwrap_or(0.0);
            if cpu > t.slowest.0 {
                t.slowest = (cpu, deck.describe());
            }
            if result.is_ok() {
                (t.runs, t.seconds, t.cpu) = (t.runs + 1, t.seconds + seconds, t.cpu + cpu);
            } else {
                (t.failed, t.failed_seconds, t.failed_cpu) = (t.failed + 1, t.failed_seconds + seconds, t.failed_cpu + cpu);
            }
        }
        let record = RunRecord {
            template: deck.template.clone(),
            label: deck.label.clone(),
            cpu: outcome.cpu.unwrap_or(0.0),
            wall: seconds,
            ok: result.is_ok(),
            kind: result.as_ref().err().map(|f| f.kind),
            counts: outcome.counts,
            points_limit: deck.limits.points,
        };
        append_run_log(&record);
        if let Ok(mut log) = self.log.lock() {
            log.push(record);
        }
        match result {
            Ok(out) => {
                let _ = std::fs::remove_dir_all(&outcome.run_dir);
                Cache::store(&path, &out)?;
                Ok(out)
            }
            Err(f) => {
                self.failed_runs.fetch_add(1, Ordering::SeqCst);
                // the run's own error is the one to report
                if f.repeats() {
                    match Cache::store(&failed, &outcome) {
                        // what ngspice printed and wrote is in the remembered outcome: the run
                        // folder goes (a cold run at -40 C left thousands of them)
                        Ok(()) => {
                            let _ = std::fs::remove_dir_all(&outcome.run_dir);
                            return Err(RunFailed { message: without_run_dir(&f.message, &outcome, &failed), ..f }.into());
                        }
                        Err(w) => eprintln!("jleak: could not remember the failure in {} ({w:#})", failed.display()),
                    }
                }
                Err(f.into())
            }
        }
    }

    /// Size in bytes of the stored entry of a deck, if any (for reporting).
    pub fn entry_size(&self, deck: &Deck) -> Result<Option<u64>> {
        let ng = Ngspice::locate()?;
        let path = self.entry_path(&self.key(&ng, deck)?);
        Ok(std::fs::metadata(path).ok().map(|m| m.len()))
    }
}

/// Appends a run's record as one JSON line to the file named by `$JLEAK_RUN_LOG`, if set (how
/// the counts of reports/robustness.md were collected over many processes). Best effort.
fn append_run_log(record: &RunRecord) {
    let Some(path) = std::env::var_os("JLEAK_RUN_LOG").filter(|p| !p.is_empty()) else { return };
    let Ok(mut line) = serde_json::to_string(record) else { return };
    line.push('\n');
    if let Ok(mut f) = std::fs::OpenOptions::new().create(true).append(true).open(path) {
        // one write per line: lines of parallel writers do not interleave
        let _ = f.write_all(line.as_bytes());
    }
}

/// A failure's message with the kept run folder replaced by where its outcome is remembered,
/// once the folder is gone.
fn without_run_dir(message: &str, outcome: &Outcome, failed: &Path) -> String {
    if outcome.run_dir.exists() {
        return message.to_string();
    }
    message.replace(
        &format!("run folder kept: {}", outcome.run_dir.display()),
        &format!("run folder removed; ngspice's output and files are kept in {}", failed.display()),
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::limits::Limits;
    use crate::spice::runner::Ending;

    #[test]
    fn atomic_write_replaces() {
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("a/b.txt");
        write_atomic(&p, b"one").unwrap();
        write_atomic(&p, b"two").unwrap();
        assert_eq!(std::fs::read(&p).unwrap(), b"two");
        assert_eq!(std::fs::read_dir(p.parent().unwrap()).unwrap().count(), 1);
    }

    /// A deck of `text` under the project's hang-breaker.
    fn deck(text: &str) -> Deck {
        let kit = crate::kit::Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        Deck {
            template: "test".into(),
            label: "cache test".into(),
            text: text.into(),
            includes: Vec::new(),
            osdi: kit.osdi().unwrap(),
            outputs: vec!["out.txt".into()],
            limits: Limits::points(1000),
            window: None,
        }
    }

    const GOOD: &str = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nset wr_vecnames\nop\nwrdata out.txt v(a)\n.endc\n.end\n";
    const BAD: &str = "* bad\nV1 a 0 1\nM1 a a 0 0 nmos_bogus l=20n nfin=1\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n";

    /// A transient of 10^9 steps: runs for hours.
    const BUSY: &str = "* busy\nV1 a 0 SIN(0 1 1G)\nR1 a 0 1k\n.control\nset wr_vecnames\ntran 1f 1m\nwrdata out.txt v(a)\n.endc\n.end\n";
    /// The same transient stopped by its count limit after 2000 time points.
    const COUNTED: &str = "* counted\nV1 a 0 SIN(0 1 1G)\nR1 a 0 1k\n.control\nset wr_vecnames\nstop after 2000\ntran 1f 1m\nwrdata out.txt v(a)\n.endc\n.end\n";

    #[test]
    fn a_failure_by_count_is_remembered_and_a_hang_is_not() {
        use std::time::Duration;
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let stored = || std::fs::read_dir(dir.path().join("failed-v2")).map_or(0, |d| d.count());
        let bad = deck(BAD);
        let first = format!("{:#}", cache.run(&bad).unwrap_err());
        assert!(first.contains("nmos_bogus") && first.contains("run folder removed") && first.contains("(other)"), "{first}");
        let remembered = Cache::load::<Outcome>(&cache.failure_path(&cache.key(&Ngspice::locate().unwrap(), &bad).unwrap())).unwrap();
        assert!(!remembered.run_dir.exists() && remembered.log.contains("nmos_bogus"), "the folder of a remembered failure is removed");
        let runs = cache.runs();
        let again = format!("{:#}", cache.run(&bad).unwrap_err());
        assert_eq!(cache.runs(), runs, "a remembered failure starts no ngspice");
        assert!(again.starts_with(&first) && again.contains("failure remembered"), "{again}");
        assert_eq!((cache.stats().failed_runs, cache.stats().failed_hits), (1, 1));
        // a run stopped by the hang-breaker (here shortened to half a second) is a hang, and is
        // not remembered
        let hung = Deck { limits: Limits { hang: Duration::from_millis(500), ..Limits::points(1000) }, ..deck(BUSY) };
        let e = cache.run(&hung).unwrap_err();
        assert_eq!(e.downcast_ref::<RunFailed>().map(|f| f.kind), Some(FailKind::Hang), "{e:#}");
        assert!(format!("{e:#}").contains("hang-breaker"), "{e:#}");
        let runs = cache.runs();
        assert!(cache.run(&hung).is_err());
        assert_eq!(cache.runs(), runs + 1, "a hang is run again");
        assert_eq!(stored(), 1);
        // the same transient under a count limit: stopped at its count, and remembered
        let counted = deck(COUNTED);
        let e = cache.run(&counted).unwrap_err();
        assert_eq!(e.downcast_ref::<RunFailed>().map(|f| f.kind), Some(FailKind::CountLimit), "{e:#}");
        let runs = cache.runs();
        let e = cache.run(&counted).unwrap_err();
        assert_eq!(cache.runs(), runs, "a stop at a count repeats: remembered");
        assert_eq!(e.downcast_ref::<RunFailed>().map(|f| f.kind), Some(FailKind::CountLimit), "the remembered failure keeps its kind");
        assert_eq!(stored(), 2);
        // what the cache counted of the runs
        let log = cache.stats().log;
        assert_eq!(log.iter().filter(|r| r.kind == Some(FailKind::Hang)).count(), 2);
        assert!(log.iter().all(|r| !r.ok));
    }

    #[test]
    fn the_key_index_follows_file_contents() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let ng = Ngspice::locate().unwrap();
        let version = cache.ngspice_version(&ng).unwrap();
        let indexed = || std::fs::read_dir(dir.path().join("index")).map_or(0, |r| r.count());
        // a file written just now, rewritten at once with other contents of the same size
        // (possibly within one tick of the clock, with the same times): never a stale key
        let card = dir.path().join("card.pm");
        let mut d = deck(GOOD);
        d.includes = vec![card.clone()];
        for contents in ["* model card A\n", "* model card B\n", "* model card C\n"] {
            std::fs::write(&card, contents).unwrap();
            let k = cache.key(&ng, &d).unwrap();
            assert_eq!(k, content_key(&version, &d).unwrap(), "{contents}");
            assert_eq!(cache.key(&ng, &d).unwrap(), k, "asked again");
        }
        // a file that has not changed for long (the kit's model card): indexed, then served
        // from the index
        let kit = crate::kit::Kit::from_env().unwrap();
        let before = indexed();
        d.includes = vec![kit.model_card(crate::kit::Corner::TT).unwrap()];
        let k = cache.key(&ng, &d).unwrap();
        assert_eq!(indexed(), before + 1);
        std::fs::write(dir.path().join("index").join(identity_key(&version, &d).unwrap().0), "f".repeat(64)).unwrap();
        assert_eq!(cache.key(&ng, &d).unwrap(), "f".repeat(64), "served from the index, not hashed");
        assert_ne!(k, "f".repeat(64));
    }

    #[test]
    fn a_remembered_outcome_is_judged_again() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let good = deck(GOOD);
        let key = cache.key(&Ngspice::locate().unwrap(), &good).unwrap();
        // an outcome that an older rule had called a failure, and today's rules accept
        let outcome = Outcome {
            ending: Ending::Exited(0),
            log: "Warning: singular matrix: check node a\n".into(),
            files: [("out.txt".to_string(), Ok("v(a)\n1\n".to_string()))].into(),
            run_dir: dir.path().join("gone"),
            cpu: None,
            counts: Counts::default(),
        };
        Cache::store(&cache.failure_path(&key), &outcome).unwrap();
        let out = cache.run(&good).unwrap();
        assert_eq!(out.files["out.txt"], "v(a)\n1\n");
        assert_eq!((cache.runs(), cache.hits()), (1, 1), "only the version probe ran");
        assert!(!cache.failure_path(&key).exists() && cache.entry_path(&key).exists());
    }

    #[test]
    fn an_unreadable_entry_is_run_again_and_replaced() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let good = deck(GOOD);
        let out = cache.run(&good).unwrap();
        let path = cache.entry_path(&cache.key(&Ngspice::locate().unwrap(), &good).unwrap());
        // an entry cut short (as by a crash of a writer without the rename)
        let bytes = std::fs::read(&path).unwrap();
        std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
        let runs = cache.runs();
        let again = cache.run(&good).unwrap();
        assert_eq!(cache.runs(), runs + 1);
        assert_eq!(again.files, out.files);
        assert_eq!(std::fs::read(&path).unwrap().len(), bytes.len());
    }
}
