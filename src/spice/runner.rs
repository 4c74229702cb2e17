//! One `ngspice -b` process per deck, each in its own temporary run folder.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::deck::Deck;
use super::limits::Counts;

/// Number of ngspice processes this program has started (deck runs and version probes).
static NGSPICE_RUNS: AtomicUsize = AtomicUsize::new(0);
static RUN_DIR_SEQ: AtomicUsize = AtomicUsize::new(0);

/// How many ngspice processes this program has started so far.
pub fn ngspice_runs() -> usize {
    NGSPICE_RUNS.load(Ordering::SeqCst)
}

/// What a successful run left behind: ngspice's console output and the deck's output files.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct RunOutput {
    /// stdout followed by stderr of the ngspice process, each distinct line kept once (first
    /// occurrence, in order): per-point decks print the same few lines hundreds of thousands
    /// of times.
    pub log: String,
    /// Output file name (as listed in [`Deck::outputs`]) → contents.
    pub files: BTreeMap<String, String>,
}

/// A deck that ngspice ran and failed on: its message (naming the deck, quoting ngspice and the
/// kept run folder) and the kind of failure, classified once here from ngspice's output and
/// exit ([`classify`]). Every retry decision reads the kind, never the message.
#[derive(Clone, Debug, thiserror::Error)]
#[error("{message}")]
pub struct RunFailed {
    pub message: String,
    pub kind: FailKind,
}

impl RunFailed {
    /// Whether the same deck (same text, includes, OSDI model, ngspice) run again ends the same
    /// way: every kind but a hang, which depends on the machine (see [`FailKind::repeats`]).
    pub fn repeats(&self) -> bool {
        self.kind.repeats()
    }
}

/// Why a run (or a rung of a [`super::ladder::Ladder`]) failed.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum FailKind {
    /// ngspice cut a transient's step below its minimum ("timestep too small").
    TimestepTooSmall,
    /// A count limit was reached: the time points of an analysis (`stop after`), or an
    /// iteration limit that ngspice reports as such.
    CountLimit,
    /// An operating point (or a transient's initial one) found no solution within its counts:
    /// direct Newton, gmin stepping, source stepping and the transient op all failed.
    NoConvergence,
    /// The solution holds NaN (a node voltage or current that is not a number).
    NaN,
    /// The process ran past the wall-clock hang-breaker and was stopped. Depends on the
    /// machine: never cached, never moves a ladder to its next rung.
    Hang,
    /// Anything else: a deck or model error, a missing or empty output, a signal.
    Other,
    /// ngspice ran, and what it wrote failed the reader's check (not settled, a node off its
    /// level): no [`RunFailed`] has this kind; ladders use it for their own checks.
    Rejected,
}

impl FailKind {
    /// Whether a failure of this kind repeats when the same deck is run again.
    pub fn repeats(self) -> bool {
        !matches!(self, FailKind::Hang)
    }

    pub fn name(self) -> &'static str {
        match self {
            FailKind::TimestepTooSmall => "timestep too small",
            FailKind::CountLimit => "count limit",
            FailKind::NoConvergence => "no convergence",
            FailKind::NaN => "NaN in the solution",
            FailKind::Hang => "hang",
            FailKind::Other => "other",
            FailKind::Rejected => "rejected by its check",
        }
    }
}

impl fmt::Display for FailKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl RunOutput {
    pub fn file(&self, name: &str) -> Result<&str> {
        self.files
            .get(name)
            .map(String::as_str)
            .with_context(|| format!("run output has no file {name}"))
    }
}

/// The ngspice executable.
#[derive(Clone, Debug)]
pub struct Ngspice {
    pub exe: PathBuf,
}

impl Ngspice {
    /// Finds `ngspice` on `$PATH`.
    pub fn locate() -> Result<Ngspice> {
        Ngspice::locate_in(&std::env::var_os("PATH").unwrap_or_default())
    }

    /// Finds `ngspice` in a `PATH`-style folder list.
    pub fn locate_in(path: &std::ffi::OsStr) -> Result<Ngspice> {
        for dir in std::env::split_paths(path) {
            let cand = dir.join("ngspice");
            if cand.is_file() {
                return Ok(Ngspice { exe: cand });
            }
        }
        bail!(
            "ngspice not found on $PATH ({}); install ngspice 45 with OSDI support",
            Path::new(path).display()
        )
    }

    /// Runs `ngspice -v` (counted as an ngspice process) and returns its banner line
    /// (`ngspice-45 : Circuit level simulation program`).
    pub fn probe_version(&self) -> Result<String> {
        NGSPICE_RUNS.fetch_add(1, Ordering::SeqCst);
        let out = Command::new(&self.exe)
            .arg("-v")
            .output()
            .with_context(|| format!("starting {} -v", self.exe.display()))?;
        let text = String::from_utf8_lossy(&out.stdout);
        text.lines()
            .find(|l| l.contains("ngspice-"))
            .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
            .with_context(|| format!("{} -v printed no version line: {text}", self.exe.display()))
    }

    /// Runs a deck in a fresh folder and returns its output files. Failure (start failure,
    /// non-zero exit, error lines in ngspice's output, a missing or empty output file) is an
    /// error that names the deck and quotes ngspice's messages; the run folder is then kept
    /// and named.
    pub fn run(&self, deck: &Deck) -> Result<RunOutput> {
        let outcome = self.execute(deck)?;
        let result = judge(deck, &outcome);
        if result.is_ok() {
            let _ = std::fs::remove_dir_all(&outcome.run_dir);
        }
        Ok(result?)
    }

    /// Runs a deck in a fresh folder (kept) and records how the process ended, what it
    /// printed and the output files it left; [`judge`] decides whether that is a success. An
    /// error here is a failure to set up or start the run.
    pub fn execute(&self, deck: &Deck) -> Result<Outcome> {
        let dir = new_run_dir()?;
        let osdi = deck.osdi.canonicalize().with_context(|| {
            format!("{}: OSDI model {} not found", deck.describe(), deck.osdi.display())
        })?;
        std::fs::write(dir.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", osdi.display()))
            .with_context(|| format!("writing .spiceinit in {}", dir.display()))?;
        std::fs::write(dir.join("deck.sp"), &deck.text)
            .with_context(|| format!("writing deck.sp in {}", dir.display()))?;

        NGSPICE_RUNS.fetch_add(1, Ordering::SeqCst);
        let file = |name: &str| {
            std::fs::File::create(dir.join(name)).with_context(|| format!("creating {name} in {}", dir.display()))
        };
        let mut child = Command::new(&self.exe)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&dir)
            // keep a user's ~/.spiceinit out of the run
            .env("HOME", &dir)
            .stdout(file("stdout.txt")?)
            .stderr(file("stderr.txt")?)
            .spawn()
            .with_context(|| format!("{}: cannot start {}", deck.describe(), self.exe.display()))?;
        let started = std::time::Instant::now();
        // The simulation is limited by the counts in its deck. The wall-clock guard only breaks
        // a hung process (far above any count-limited run): a stop there is a `Hang`.
        let hang = deck.limits.hang.as_secs_f64();
        let mut final_cpu = None;
        let ending = loop {
            // an ended child that is not yet waited for still shows its final CPU time
            if let Some(('Z', c)) = proc_state(child.id()) {
                final_cpu = Some(c);
                let status = child.wait().with_context(|| format!("{}: waiting for ngspice", deck.describe()))?;
                break match status.code() {
                    Some(code) => Ending::Exited(code),
                    None => Ending::Signalled(status.to_string()),
                };
            }
            if let Some(status) = child.try_wait().with_context(|| format!("{}: waiting for ngspice", deck.describe()))? {
                break match status.code() {
                    Some(code) => Ending::Exited(code),
                    None => Ending::Signalled(status.to_string()),
                };
            }
            let wall = started.elapsed().as_secs_f64();
            if wall >= hang {
                final_cpu = cpu_seconds(child.id());
                let _ = child.kill();
                let _ = child.wait();
                break Ending::Hung { wall };
            }
            std::thread::sleep(std::time::Duration::from_millis(20));
        };
        let read = |name: &str| std::fs::read(dir.join(name)).unwrap_or_default();
        let log = format!("{}{}", String::from_utf8_lossy(&read("stdout.txt")), String::from_utf8_lossy(&read("stderr.txt")));
        let files = deck
            .outputs
            .iter()
            .map(|name| (name.clone(), std::fs::read_to_string(dir.join(name)).map_err(|e| e.to_string())))
            .collect();
        let counts = Counts::from_log(&log);
        Ok(Outcome { ending, log: distinct_lines(&log), files, run_dir: dir, cpu: final_cpu, counts })
    }
}

/// How an ngspice process ended.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Ending {
    Exited(i32),
    /// Ended by a signal (its description).
    Signalled(String),
    /// Stopped by the hang-breaker after this much wall time, s.
    Hung { wall: f64 },
}

/// What one ngspice process did: how it ended, what it printed (each distinct line once) and
/// each expected output file's text (or why it could not be read).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Outcome {
    pub ending: Ending,
    pub log: String,
    pub files: BTreeMap<String, std::result::Result<String, String>>,
    /// The run folder, kept until the outcome is judged a success.
    pub run_dir: PathBuf,
    /// CPU time (user + system) of the ngspice process, s, where it could be read (reported,
    /// never a limit).
    #[serde(default)]
    pub cpu: Option<f64>,
    /// What ngspice counted (its `rusage` lines).
    #[serde(default)]
    pub counts: Counts,
}

/// The kind of a failed run, from how it ended and what ngspice printed, the first that
/// applies of:
/// - a hang (the hang-breaker stopped it); a signal is `Other`;
/// - an operating point (alone, or a transient's initial one) that ngspice gave up on after
///   its fallbacks ("The operating point could not be simulated successfully", "Transient op
///   failed", "op simulation(s) aborted"): `NaN` where its last node voltages hold NaN,
///   otherwise `NoConvergence` (ngspice's transient op ends in "timestep too small" too; that is
///   not a transient's step);
/// - "timestep too small": a transient's step cut below its minimum;
/// - a count limit: the `stop after` breakpoint's "condition met", or an "iteration limit
///   reached";
/// - NaN printed as a value;
/// - other words of a solution that did not converge;
/// - anything else.
pub fn classify(ending: &Ending, log: &str) -> FailKind {
    if matches!(ending, Ending::Hung { .. }) {
        return FailKind::Hang;
    }
    if matches!(ending, Ending::Signalled(_)) {
        return FailKind::Other;
    }
    let low = log.to_ascii_lowercase();
    let has = |p: &str| low.contains(p);
    let nan = low.lines().any(|l| l.split(|c: char| !c.is_ascii_alphanumeric()).any(|w| w == "nan"));
    let op_failed = ["operating point could not be simulated", "transient op failed", "op simulation(s) aborted"].iter().any(|p| has(p));
    if op_failed {
        if nan {
            FailKind::NaN
        } else {
            FailKind::NoConvergence
        }
    } else if has("timestep too small") {
        FailKind::TimestepTooSmall
    } else if has("condition met: stop") || has("iteration limit reached") {
        FailKind::CountLimit
    } else if nan {
        FailKind::NaN
    } else if ["no convergence", "not converge", "gmin stepping failed", "source stepping failed", "solution failed", "singular matrix"]
        .iter()
        .any(|p| has(p))
    {
        FailKind::NoConvergence
    } else {
        FailKind::Other
    }
}

/// Whether a `wrdata` or `echo` output holds a value that is not a number (`nan`, `-nan`,
/// `inf`): a solution with NaN.
fn holds_nan(text: &str) -> bool {
    text.split_whitespace().any(|w| {
        let w = w.trim_start_matches(['-', '+']).to_ascii_lowercase();
        w == "nan" || w == "inf" || w.starts_with("nan(")
    })
}

/// Whether an outcome is a successful run of `deck`: exit code 0, no error lines in ngspice's
/// output, every output file present with data rows and numbers only. Otherwise an error that
/// names the deck, quotes ngspice's messages and the kept run folder, with its [`FailKind`].
/// A deck's [`super::deck::Window`] is applied to its file here.
pub fn judge(deck: &Deck, outcome: &Outcome) -> std::result::Result<RunOutput, RunFailed> {
    let log = &outcome.log;
    let fail = |why: String, kind: FailKind| -> RunFailed {
        let quoted = error_lines(log);
        let said = if quoted.is_empty() {
            let tail: Vec<&str> = log.lines().rev().take(12).collect::<Vec<_>>().into_iter().rev().collect();
            format!("last lines of ngspice's output:\n    {}", tail.join("\n    "))
        } else {
            format!("ngspice said:\n    {}", quoted.join("\n    "))
        };
        let message = format!(
            "ngspice failed on {} ({kind}): {why}\n  {said}\n  run folder kept: {}",
            deck.describe(),
            outcome.run_dir.display()
        );
        RunFailed { message, kind }
    };
    let kind = || classify(&outcome.ending, log);
    match &outcome.ending {
        Ending::Hung { wall } => {
            return Err(fail(
                format!("no end after {wall:.0} s of wall time, far above any count-limited run (the hang-breaker, {} s); stopped", deck.limits.hang.as_secs()),
                FailKind::Hang,
            ))
        }
        Ending::Signalled(how) => return Err(fail(how.clone(), FailKind::Other)),
        Ending::Exited(0) => {}
        Ending::Exited(code) => return Err(fail(format!("exit status: {code}"), kind())),
    }
    if !error_lines(log).is_empty() {
        return Err(fail("error messages in its output".into(), kind()));
    }
    let mut files = BTreeMap::new();
    for name in &deck.outputs {
        let text = match outcome.files.get(name) {
            Some(Ok(text)) => text,
            Some(Err(e)) => return Err(fail(format!("output file {name} missing ({e})"), kind())),
            None => return Err(fail(format!("output file {name} missing (not read)"), kind())),
        };
        if holds_nan(text) {
            return Err(fail(format!("output file {name} holds NaN"), FailKind::NaN));
        }
        let text = match &deck.window {
            Some(w) if w.file == *name => super::deck::rows_from(text, w.from),
            _ => text.clone(),
        };
        if text.lines().filter(|l| !l.trim().is_empty()).count() < 2 {
            return Err(fail(format!("output file {name} is empty or has no data rows"), kind()));
        }
        files.insert(name.clone(), text);
    }
    Ok(RunOutput { log: log.clone(), files })
}

/// Lines of ngspice's output that report a failure (with the line after each, which often
/// holds the offending netlist line). Warnings about model parameters that the OSDI build
/// ignores are not failures, nor are failed gmin/source stepping attempts that ngspice
/// recovers from with its next method (an unrecovered one ends in an error or abort line).
pub fn error_lines(log: &str) -> Vec<String> {
    const PATTERNS: &[&str] = &[
        "error",
        "timestep too small",
        "singular matrix",
        "no convergence",
        "aborted",
        "interrupted",
        "can't find model",
        "unable to find",
        "not converge",
        "op failed",
        "solution failed",
    ];
    let lines: Vec<&str> = log.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < lines.len() {
        let low = lines[i].to_ascii_lowercase();
        // "Warning: singular matrix: check node x" is followed by gmin stepping, which either
        // recovers or ends in an error line; the results are checked by their readers.
        let recovered = low.starts_with("warning: singular matrix");
        if !recovered && PATTERNS.iter().any(|p| low.contains(p)) {
            out.push(lines[i].trim_end().to_string());
            if let Some(next) = lines.get(i + 1) {
                if !next.trim().is_empty() {
                    out.push(next.trim_end().to_string());
                    i += 1;
                }
            }
        }
        i += 1;
    }
    out
}

/// CPU time (user + system) of a running process, from `/proc/<pid>/stat` (Linux; `None`
/// elsewhere or when it cannot be read). The kernel reports it in ticks of 1/100 s (USER_HZ).
fn cpu_seconds(pid: u32) -> Option<f64> {
    proc_state(pid).map(|(_, c)| c)
}

/// State letter (`R`, `S`, `Z` for an ended process not yet waited for) and CPU time of a
/// process, from `/proc/<pid>/stat`.
fn proc_state(pid: u32) -> Option<(char, f64)> {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    // fields after the command name, which is in parentheses and may hold spaces
    let rest = &stat[stat.rfind(')')? + 2..];
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let state = fields.first()?.chars().next()?;
    // utime and stime are fields 14 and 15 of the line, 12 and 13 after the name
    let ticks: u64 = fields.get(11)?.parse::<u64>().ok()? + fields.get(12)?.parse::<u64>().ok()?;
    Some((state, ticks as f64 / 100.0))
}

/// CPU time (user + system) of this process's children that have ended and been waited for
/// (the ngspice processes), from `/proc/self/stat` (Linux; `None` elsewhere).
pub fn children_cpu_seconds() -> Option<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat").ok()?;
    let rest = &stat[stat.rfind(')')? + 2..];
    let fields: Vec<&str> = rest.split_whitespace().collect();
    // cutime and cstime are fields 16 and 17 of the line, 14 and 15 after the name
    let ticks: i64 = fields.get(13)?.parse::<i64>().ok()? + fields.get(14)?.parse::<i64>().ok()?;
    Some(ticks as f64 / 100.0)
}

fn distinct_lines(log: &str) -> String {
    let mut seen = std::collections::HashSet::new();
    let mut out = String::new();
    for l in log.lines() {
        if seen.insert(l) {
            out.push_str(l);
            out.push('\n');
        }
    }
    out
}

fn new_run_dir() -> Result<PathBuf> {
    let base = std::env::temp_dir().join("jleak-spice");
    std::fs::create_dir_all(&base).with_context(|| format!("creating {}", base.display()))?;
    loop {
        let seq = RUN_DIR_SEQ.fetch_add(1, Ordering::SeqCst);
        let nanos = std::time::SystemTime::now()
            .duration_since(std::time::UNIX_EPOCH)
            .map(|d| d.subsec_nanos())
            .unwrap_or(0);
        let dir = base.join(format!("run-{}-{seq}-{nanos}", std::process::id()));
        match std::fs::create_dir(&dir) {
            Ok(()) => return Ok(dir),
            Err(e) if e.kind() == std::io::ErrorKind::AlreadyExists => continue,
            Err(e) => return Err(e).with_context(|| format!("creating {}", dir.display())),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn missing_ngspice_is_a_clear_error() {
        let empty = tempfile::tempdir().unwrap();
        let e = Ngspice::locate_in(empty.path().as_os_str()).unwrap_err().to_string();
        assert!(e.contains("ngspice not found on $PATH"), "{e}");
    }

    #[test]
    fn harmless_warnings_are_not_errors() {
        let log = "Warning: Model issue on line 99 :\n  .model nmos_rvt bsimcmg_va\nunrecognized parameter (version) - ignored\nNo. of Data Rows : 6561\n";
        assert!(error_lines(log).is_empty());
        let log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op finished successfully\n";
        assert!(error_lines(log).is_empty());
        let log = "x\nError on line 7 or its substitute:\n  n0a a b c d nmos_bogus\nUnable to find definition of model nmos_bogus\n";
        let e = error_lines(log);
        assert_eq!(e.len(), 3, "{e:?}");
        assert!(e[1].contains("nmos_bogus"));
    }

    #[test]
    fn cpu_time_of_a_busy_process_is_read() {
        let mut busy = Command::new("sh").args(["-c", "while :; do :; done"]).spawn().unwrap();
        std::thread::sleep(std::time::Duration::from_millis(300));
        let cpu = cpu_seconds(busy.id());
        busy.kill().unwrap();
        busy.wait().unwrap();
        let cpu = cpu.expect("readable on Linux");
        assert!(cpu > 0.0 && cpu < 1.0, "{cpu}");
        let mut busy = Command::new("sh").args(["-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"]).spawn().unwrap();
        let before = children_cpu_seconds().unwrap();
        busy.wait().unwrap();
        assert!(children_cpu_seconds().unwrap() > before, "a waited-for child's CPU time is counted");
    }
}
