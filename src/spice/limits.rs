//! Count limits of an ngspice run, written into its deck, and the counts a run reports.
//!
//! Every limit on a simulation is a count, so that no result depends on how fast or how loaded
//! the machine is (reports/robustness.md):
//! - `itl1`: Newton iterations of an operating point's direct attempt and of each of its gmin
//!   and source steps (ngspice's own fallbacks, whose numbers of steps are themselves counts);
//! - `itl2`: Newton iterations per point of a DC sweep;
//! - `itl4`: Newton iterations per transient time point before the step is cut (ngspice cuts
//!   the step by 8 each time and stops with "timestep too small" below its minimum, so the
//!   rejected points per accepted one are bounded too);
//! - `stop after N` in the control block: the time points of each analysis (a breakpoint on
//!   the written point count; it fires once per analysis, ngspice then prints "condition met"
//!   and "simulation interrupted"). Decks run from t = 0 so that every accepted point counts
//!   (points before a `tran` start time are neither written nor counted); a deck that wants a
//!   window drops the earlier rows through [`super::deck::Window`].
//!
//! What ngspice 45 does beyond these counts (measured, reports/robustness.md): each Newton
//! solve is capped at max(itl, 100) iterations; a failing operating point then tries dynamic
//! gmin stepping, true gmin stepping (9 trials), Gillespie source stepping and the transient
//! op. The two dynamic steppings end by their own arithmetic (a step factor that shrinks to a
//! floor), deterministically; the transient op's time loop ends only at its final time or when
//! its step underflows, and `stop after` does not reach it. Operating-point decks whose
//! successful runs never needed the transient op switch it off ([`Limits::without_transient_op`]):
//! the same operating points converge, failing ones end in a third of the iterations, and no
//! stage without a count of its own is left.
//!
//! The wall-clock guard [`Limits::hang`] is no limit of the simulation: it only breaks a hung
//! process, sits far above any count-limited run, makes the run an error of kind `Hang`, which
//! no ladder moves past and the cache never stores.

use std::time::Duration;

/// Wall time after which an ngspice process is taken as hung and stopped. Far above any
/// count-limited run (reports/robustness.md: the longest successful run measured).
pub const HANG: Duration = Duration::from_secs(3 * 3600);

/// ngspice's own defaults (ngspice 45 `option` listing): written out so that a deck states
/// every count it runs under.
pub const ITL1_DEFAULT: u32 = 100;
pub const ITL2_DEFAULT: u32 = 50;
pub const ITL4_DEFAULT: u32 = 10;

/// The count limits of one deck.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Limits {
    /// Newton iterations of an operating point (`itl1`).
    pub op_iterations: u32,
    /// Newton iterations per DC sweep point (`itl2`).
    pub sweep_iterations: u32,
    /// Newton iterations per transient time point (`itl4`).
    pub step_iterations: u32,
    /// Points of each analysis (`stop after`): time points of a transient, sweep points of a
    /// DC sweep.
    pub points: u64,
    /// Whether a failing operating point may end in ngspice's transient op (its default);
    /// `false` renders `optran 1 1 1 0 10u 0` (Newton, dynamic gmin and source stepping
    /// kept, the transient op off).
    pub transient_op: bool,
    /// The hang-breaker (wall time); not part of the deck text.
    pub hang: Duration,
}

impl Limits {
    /// ngspice's default iteration counts and `points` per analysis.
    pub const fn points(points: u64) -> Limits {
        Limits { op_iterations: ITL1_DEFAULT, sweep_iterations: ITL2_DEFAULT, step_iterations: ITL4_DEFAULT, points, transient_op: true, hang: HANG }
    }

    /// The same with `itl1` set.
    pub const fn op_iterations(self, n: u32) -> Limits {
        Limits { op_iterations: n, ..self }
    }

    /// The same with ngspice's transient op switched off for operating points.
    pub const fn without_transient_op(self) -> Limits {
        Limits { transient_op: false, ..self }
    }

    /// The `.options` line of the counts.
    pub fn options_line(&self) -> String {
        format!(".options itl1={} itl2={} itl4={}", self.op_iterations, self.sweep_iterations, self.step_iterations)
    }

    /// The control-block lines before the first analysis: the transient op switched off where
    /// asked, and every analysis stopped after [`Limits::points`] points.
    pub fn control_lines(&self) -> String {
        let stop = format!("stop after {}", self.points);
        if self.transient_op {
            stop
        } else {
            format!("optran 1 1 1 0 10u 0\n{stop}")
        }
    }

    /// The placeholders every deck template carries: `{{limit_options}}` (in the netlist) and
    /// `{{limit_control}}` (in the control block, before the first analysis).
    pub fn vars(&self) -> [(&'static str, String); 2] {
        [("limit_options", self.options_line()), ("limit_control", self.control_lines())]
    }
}

/// What ngspice counted in a run, from the `rusage` lines every deck prints at its end (the
/// largest value of each, as the counters add up over the analyses of a deck).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub struct Counts {
    /// Newton iterations in all (`Total iterations`).
    pub iterations: u64,
    /// Transient time points tried, accepted and rejected.
    pub points: u64,
    pub accepted: u64,
    pub rejected: u64,
}

impl Counts {
    /// The counts a log reports (0 where it reports none).
    pub fn from_log(log: &str) -> Counts {
        let mut c = Counts::default();
        for line in log.lines() {
            let Some((name, value)) = line.split_once('=') else { continue };
            let Ok(v) = value.trim().parse::<f64>() else { continue };
            let v = v as u64;
            let slot = match name.trim() {
                "Total iterations" => &mut c.iterations,
                "Transient timepoints" => &mut c.points,
                "Accepted timepoints" => &mut c.accepted,
                "Rejected timepoints" => &mut c.rejected,
                _ => continue,
            };
            *slot = (*slot).max(v);
        }
        c
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lines_and_counts() {
        let l = Limits::points(5000).op_iterations(400);
        assert_eq!(l.options_line(), ".options itl1=400 itl2=50 itl4=10");
        assert_eq!(l.control_lines(), "stop after 5000");
        assert_eq!(l.without_transient_op().control_lines(), "optran 1 1 1 0 10u 0\nstop after 5000");
        let log = "Total iterations = 811\nTransient iterations = 808\nTransient timepoints = 405\nAccepted timepoints = 400\nRejected timepoints = 5\nTotal iterations = 814\n";
        assert_eq!(Counts::from_log(log), Counts { iterations: 814, points: 405, accepted: 400, rejected: 5 });
        assert_eq!(Counts::from_log("nothing here = x\n"), Counts::default());
    }
}
