//! One retry ladder for every deck family: rungs (settings, steps, holds, starts) tried in
//! order until one succeeds; each failure is collected with its [`FailKind`]; the ladder moves
//! to the next rung only on the kinds it was built to move on, reading the kind (classified
//! once by the runner), never the message. A hang never moves a ladder: it ends it with an
//! error that names what was run.

use std::fmt;

use super::runner::{FailKind, RunFailed};

/// The kinds of a simulator failure that other settings (a step, a method, a tolerance, a
/// start) can mend: ladders of settings move on after these.
pub const SIMULATOR: &[FailKind] = &[FailKind::TimestepTooSmall, FailKind::CountLimit, FailKind::NoConvergence, FailKind::NaN];
/// The same and a result that failed its reader's check.
pub const CHECKS_AND_SIMULATOR: &[FailKind] =
    &[FailKind::TimestepTooSmall, FailKind::CountLimit, FailKind::NoConvergence, FailKind::NaN, FailKind::Rejected];

/// Why one rung failed: its kind and the full message (naming the deck).
#[derive(Clone, Debug)]
pub struct Failure {
    pub kind: FailKind,
    pub message: String,
}

impl Failure {
    /// The rung's run succeeded and its result failed the reader's check.
    pub fn rejected(message: impl fmt::Display) -> Failure {
        Failure { kind: FailKind::Rejected, message: message.to_string() }
    }

    /// An error of a rung: the kind of the [`RunFailed`] (or [`LadderFailed`]) inside it,
    /// `Other` for any other error (a deck that cannot be built, an output that cannot be
    /// read: a fault no other settings mend).
    pub fn of(e: &anyhow::Error) -> Failure {
        let kind = e
            .downcast_ref::<RunFailed>()
            .map(|f| f.kind)
            .or_else(|| e.downcast_ref::<LadderFailed>().map(LadderFailed::kind))
            .unwrap_or(FailKind::Other);
        Failure { kind, message: format!("{e:#}") }
    }
}

impl From<anyhow::Error> for Failure {
    fn from(e: anyhow::Error) -> Failure {
        Failure::of(&e)
    }
}

impl From<LadderFailed> for Failure {
    fn from(e: LadderFailed) -> Failure {
        Failure { kind: e.kind(), message: e.to_string() }
    }
}

/// Rungs tried in order until one succeeds.
#[derive(Clone, Debug)]
pub struct Ladder {
    /// What the ladder runs (cell, corner, scenario), named in its error.
    what: String,
    /// The kinds of failure after which the next rung is tried.
    moves_on: Vec<FailKind>,
}

/// Every rung of a ladder failed, or one failed in a way the ladder does not move on from.
#[derive(Clone, Debug, thiserror::Error)]
pub struct LadderFailed {
    pub what: String,
    /// Each rung tried: its label and its failure.
    pub tried: Vec<(String, Failure)>,
    /// Rungs not tried, after a failure the ladder does not move on from.
    pub untried: usize,
}

impl LadderFailed {
    /// The kind of the last failure (the one that ended the ladder).
    pub fn kind(&self) -> FailKind {
        self.tried.last().map_or(FailKind::Other, |(_, f)| f.kind)
    }
}

impl fmt::Display for LadderFailed {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let n = self.tried.len();
        if self.untried > 0 {
            write!(f, "{}: failed ({}) on rung {n}, which no other rung mends ({} not tried):", self.what, self.kind(), self.untried)?;
        } else {
            write!(f, "{}: failed on every rung ({n}):", self.what)?;
        }
        for (label, fail) in &self.tried {
            write!(f, "\n- {label} [{}]: {}", fail.kind, fail.message.replace('\n', "\n  "))?;
        }
        Ok(())
    }
}

impl Ladder {
    /// A ladder over `what` that moves to the next rung after failures of the kinds
    /// `moves_on` (never after a hang).
    pub fn new(what: impl Into<String>, moves_on: &[FailKind]) -> Ladder {
        Ladder { what: what.into(), moves_on: moves_on.iter().copied().filter(|k| *k != FailKind::Hang).collect() }
    }

    /// Whether a failure of `kind` moves this ladder to its next rung.
    pub fn moves_on(&self, kind: FailKind) -> bool {
        self.moves_on.contains(&kind)
    }

    /// Tries `attempt` on each rung in turn (`label` names a rung in the error) and returns the
    /// first success.
    pub fn climb<R, T>(
        &self,
        rungs: impl IntoIterator<Item = R>,
        label: impl Fn(&R) -> String,
        mut attempt: impl FnMut(&R) -> Result<T, Failure>,
    ) -> Result<T, LadderFailed> {
        let rungs: Vec<R> = rungs.into_iter().collect();
        let mut tried = Vec::new();
        for (i, rung) in rungs.iter().enumerate() {
            match attempt(rung) {
                Ok(v) => return Ok(v),
                Err(f) => {
                    let go_on = self.moves_on(f.kind);
                    tried.push((label(rung), f));
                    if !go_on {
                        return Err(LadderFailed { what: self.what.clone(), tried, untried: rungs.len() - i - 1 });
                    }
                }
            }
        }
        Err(LadderFailed { what: self.what.clone(), tried, untried: 0 })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run_failed(kind: FailKind) -> Failure {
        Failure::of(&anyhow::Error::new(RunFailed { message: format!("ngspice failed on decks/x.sp ({kind})"), kind }))
    }

    #[test]
    fn moves_on_only_on_its_kinds_and_never_on_a_hang() {
        let ladder = Ladder::new("cell X at SS 150 C", &[FailKind::TimestepTooSmall, FailKind::Hang]);
        // the first rung that succeeds is returned
        let mut seen = Vec::new();
        let got = ladder.climb([1, 2, 3], |r| format!("rung {r}"), |&r| {
            seen.push(r);
            if r < 3 { Err(run_failed(FailKind::TimestepTooSmall)) } else { Ok(r * 10) }
        });
        assert_eq!((got.unwrap(), seen), (30, vec![1, 2, 3]));
        // a kind the ladder does not move on from ends it, naming what was run and the kind
        let e = ladder.climb([1, 2, 3], |r| format!("rung {r}"), |_| Err::<(), _>(run_failed(FailKind::NoConvergence))).unwrap_err();
        assert_eq!((e.tried.len(), e.untried, e.kind()), (1, 2, FailKind::NoConvergence));
        assert!(e.to_string().contains("cell X at SS 150 C") && e.to_string().contains("[no convergence]"), "{e}");
        // a hang ends it although it was asked to move on from one
        let e = ladder.climb([1, 2], |r| format!("rung {r}"), |_| Err::<(), _>(run_failed(FailKind::Hang))).unwrap_err();
        assert_eq!((e.tried.len(), e.kind()), (1, FailKind::Hang));
        // every rung failing: all of them listed
        let e = ladder.climb([1, 2], |r| format!("rung {r}"), |_| Err::<(), _>(run_failed(FailKind::TimestepTooSmall))).unwrap_err();
        assert_eq!((e.tried.len(), e.untried), (2, 0));
        assert!(e.to_string().contains("every rung (2)"), "{e}");
    }

    #[test]
    fn kinds_survive_context_and_nesting() {
        use anyhow::Context;
        let e: anyhow::Error = Err::<(), _>(RunFailed { message: "m".into(), kind: FailKind::NaN }).context("reading op.txt").unwrap_err();
        assert_eq!(Failure::of(&e).kind, FailKind::NaN);
        assert_eq!(Failure::of(&anyhow::anyhow!("no column v(x)")).kind, FailKind::Other);
        // an inner ladder's failure carries its last kind to the outer one
        let inner = Ladder::new("inner", &[FailKind::Rejected]);
        let outer = Ladder::new("outer", &[FailKind::TimestepTooSmall]);
        let mut calls = 0;
        let e = outer
            .climb([1, 2], |r| format!("outer {r}"), |_| {
                inner.climb([1, 2], |r| format!("inner {r}"), |_| {
                    calls += 1;
                    Err::<(), _>(if calls == 1 { Failure::rejected("unsettled") } else { run_failed(FailKind::TimestepTooSmall) })
                }).map_err(Failure::from)
            })
            .unwrap_err();
        assert_eq!(e.kind(), FailKind::TimestepTooSmall);
        assert_eq!(calls, 3, "outer rung 1: inner rejected, then timestep (ends the inner); outer rung 2: timestep at once");
        let ctx = anyhow::Error::new(e).context("more");
        assert_eq!(Failure::of(&ctx).kind, FailKind::TimestepTooSmall);
    }
}
