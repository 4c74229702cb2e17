//! Content-hash cache of ngspice runs.
//!
//! An entry is the [`RunOutput`] of one deck, stored as gzip-compressed JSON in
//! `<cache>/runs/<sha256>.json.gz`. The key is the SHA-256 of the rendered deck text, the
//! contents of every included file and of the OSDI binary, the list of expected outputs and
//! the ngspice version line: any change to one of them misses the cache. Entries are written
//! to a temporary file in the same folder and renamed into place, so parallel runs and
//! interrupted runs never leave a partial entry.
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
use super::runner::{Ngspice, RunOutput};

static TMP_SEQ: AtomicUsize = AtomicUsize::new(0);

/// The run cache. Counts the ngspice processes started and the hits served through it.
#[derive(Debug)]
pub struct Cache {
    dir: PathBuf,
    runs: AtomicUsize,
    hits: AtomicUsize,
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// Writes `data` to `path` atomically: a temporary file in the same folder, then a rename.
pub fn write_atomic(path: &Path, data: &[u8]) -> Result<()> {
    let dir = path.parent().context("cache path without a folder")?;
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
        Ok(Cache { dir, runs: AtomicUsize::new(0), hits: AtomicUsize::new(0) })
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
    /// binary.
    pub fn key(&self, ng: &Ngspice, deck: &Deck) -> Result<String> {
        let mut h = Sha256::new();
        let field = |h: &mut Sha256, tag: &str, data: &[u8]| {
            h.update(tag.as_bytes());
            h.update((data.len() as u64).to_le_bytes());
            h.update(data);
        };
        field(&mut h, "jleak-spice-cache-v1", b"");
        field(&mut h, "version", self.ngspice_version(ng)?.as_bytes());
        field(&mut h, "template", deck.template.as_bytes());
        field(&mut h, "deck", deck.text.as_bytes());
        for o in &deck.outputs {
            field(&mut h, "output", o.as_bytes());
        }
        for inc in deck.includes.iter().chain(std::iter::once(&deck.osdi)) {
            let data = std::fs::read(inc)
                .with_context(|| format!("{}: reading included file {}", deck.describe(), inc.display()))?;
            field(&mut h, "include", &data);
        }
        Ok(hex(&h.finalize()))
    }

    fn entry_path(&self, key: &str) -> PathBuf {
        self.dir.join("runs").join(format!("{key}.json.gz"))
    }

    fn load(path: &Path) -> Result<RunOutput> {
        let f = std::fs::File::open(path)?;
        let mut s = String::new();
        flate2::read::GzDecoder::new(f).read_to_string(&mut s)?;
        Ok(serde_json::from_str(&s)?)
    }

    /// The deck's outputs: from the cache when an entry exists, else from a new ngspice run,
    /// which is then stored.
    pub fn run(&self, deck: &Deck) -> Result<RunOutput> {
        let ng = Ngspice::locate()?;
        let key = self.key(&ng, deck)?;
        let path = self.entry_path(&key);
        if path.is_file() {
            match Cache::load(&path) {
                Ok(out) => {
                    self.hits.fetch_add(1, Ordering::SeqCst);
                    return Ok(out);
                }
                Err(e) => eprintln!("jleak: unreadable cache entry {} ({e}); running ngspice again", path.display()),
            }
        }
        self.runs.fetch_add(1, Ordering::SeqCst);
        let out = ng.run(deck)?;
        let json = serde_json::to_vec(&out)?;
        let mut gz = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        gz.write_all(&json)?;
        write_atomic(&path, &gz.finish()?)?;
        Ok(out)
    }

    /// Size in bytes of the stored entry of a deck, if any (for reporting).
    pub fn entry_size(&self, deck: &Deck) -> Result<Option<u64>> {
        let ng = Ngspice::locate()?;
        let path = self.entry_path(&self.key(&ng, deck)?);
        Ok(std::fs::metadata(path).ok().map(|m| m.len()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn atomic_write_replaces() {
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("a/b.txt");
        write_atomic(&p, b"one").unwrap();
        write_atomic(&p, b"two").unwrap();
        assert_eq!(std::fs::read(&p).unwrap(), b"two");
        assert_eq!(std::fs::read_dir(p.parent().unwrap()).unwrap().count(), 1);
    }
}
