//! One ngspice run per deck across processes sharing a cache: before running a deck that the
//! cache misses, a process takes `<cache>/locks/<key>` (created exclusively and whole, holding
//! its pid and host: written to a file of its own first, then hard-linked into place); another process that needs the same deck meanwhile waits for the entry instead
//! of running it too. A lock whose holder has died (no such pid on this host), or that is older
//! than the run could take, is stale and removed. At worst (two waiters removing a stale lock
//! at once) a deck runs twice, which the atomic entries make harmless.

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Duration;

use anyhow::{Context, Result};

/// A taken lock, removed when dropped.
#[derive(Debug)]
pub struct RunLock {
    path: PathBuf,
}

static SEQ: AtomicUsize = AtomicUsize::new(0);

fn host() -> String {
    std::fs::read_to_string("/proc/sys/kernel/hostname").map(|h| h.trim().to_string()).unwrap_or_default()
}

impl RunLock {
    /// Takes the lock of `key` under `dir`, or returns `None` while another live holder has
    /// it. A stale lock (see the module documentation; `stale_after`: the longest a run can
    /// take) is removed, and `None` returned so that the caller looks again.
    pub fn take(dir: &Path, key: &str, stale_after: Duration) -> Result<Option<RunLock>> {
        let locks = dir.join("locks");
        std::fs::create_dir_all(&locks).with_context(|| format!("creating {}", locks.display()))?;
        let path = locks.join(key);
        // the holder's pid and host are in the lock from the moment it exists: a reader never
        // sees a lock without its holder
        let mine = locks.join(format!(".{key}.{}-{}", std::process::id(), SEQ.fetch_add(1, Ordering::SeqCst)));
        std::fs::write(&mine, format!("{} {}", std::process::id(), host())).with_context(|| format!("writing {}", mine.display()))?;
        let linked = std::fs::hard_link(&mine, &path);
        let _ = std::fs::remove_file(&mine);
        match linked {
            Ok(()) => Ok(Some(RunLock { path })),
            Err(e) if e.kind() == std::io::ErrorKind::AlreadyExists => {
                if !held(&path, stale_after) {
                    let _ = std::fs::remove_file(&path);
                }
                Ok(None)
            }
            Err(e) => Err(e).with_context(|| format!("creating {}", path.display())),
        }
    }
}

impl Drop for RunLock {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

/// Whether the lock at `path` has a live holder.
fn held(path: &Path, stale_after: Duration) -> bool {
    let age = std::fs::metadata(path).and_then(|m| m.modified()).ok().and_then(|t| t.elapsed().ok());
    let Some(age) = age else {
        // gone, or unreadable for a moment: look again
        return true;
    };
    if age > stale_after {
        return false;
    }
    let text = std::fs::read_to_string(path).unwrap_or_default();
    let mut words = text.split_whitespace();
    match (words.next().and_then(|p| p.parse::<u32>().ok()), words.next()) {
        (Some(pid), Some(h)) if h == host() => Path::new(&format!("/proc/{pid}")).exists(),
        // another host's process: only its age tells
        (Some(_), _) => true,
        // no holder named: not a lock this program wrote
        (None, _) => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_holder_and_stale_locks_are_taken_over() {
        let dir = tempfile::tempdir().unwrap();
        let long = crate::spice::limits::HANG;
        let first = RunLock::take(dir.path(), "k", long).unwrap();
        assert!(first.is_some());
        assert!(RunLock::take(dir.path(), "k", long).unwrap().is_none(), "held by this live process");
        drop(first);
        assert!(RunLock::take(dir.path(), "k", long).unwrap().is_some(), "released on drop");
        // a holder that has died (a pid above the kernel's limit) leaves a stale lock
        std::fs::write(dir.path().join("locks/dead"), format!("4294967295 {}", host())).unwrap();
        assert!(RunLock::take(dir.path(), "dead", long).unwrap().is_none(), "the stale lock is removed");
        assert!(RunLock::take(dir.path(), "dead", long).unwrap().is_some());
        // another host's lock is held until it is older than a run can take
        std::fs::write(dir.path().join("locks/far"), "1 elsewhere").unwrap();
        assert!(RunLock::take(dir.path(), "far", long).unwrap().is_none());
        assert!(RunLock::take(dir.path(), "far", Duration::ZERO).unwrap().is_none());
        assert!(RunLock::take(dir.path(), "far", long).unwrap().is_some());
        // a lock that names no holder was not written by a taker: removed
        std::fs::write(dir.path().join("locks/blank"), "").unwrap();
        assert!(RunLock::take(dir.path(), "blank", long).unwrap().is_none());
        assert!(RunLock::take(dir.path(), "blank", long).unwrap().is_some());
        // the taker's own file is gone once the lock is linked
        let names: Vec<String> = std::fs::read_dir(dir.path().join("locks")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert!(names.iter().all(|n| !n.starts_with('.')), "{names:?}");
    }
}
