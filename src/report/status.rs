//! The exit status of every command that judges values, one convention: 0 everything within
//! its bound, 2 a value beyond its bound (or a library problem), 3 a simulator failure (which
//! wins: the values it left out were not judged).

/// Exit status from what a command found.
pub fn exit_status(simulator_failure: bool, beyond_bound: bool) -> i32 {
    if simulator_failure {
        3
    } else if beyond_bound {
        2
    } else {
        0
    }
}

/// An error beyond `bound` in magnitude; NaN (no value) counts as beyond.
pub fn beyond(error: f64, bound: f64) -> bool {
    error.is_nan() || error.abs() > bound
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn failures_win_over_values_beyond_the_bound() {
        assert_eq!(exit_status(false, false), 0);
        assert_eq!(exit_status(false, true), 2);
        assert_eq!(exit_status(true, false), 3);
        assert_eq!(exit_status(true, true), 3);
    }

    #[test]
    fn nan_is_beyond_and_the_bound_itself_is_within() {
        assert!(beyond(f64::NAN, 0.05) && beyond(0.0501, 0.05) && beyond(-0.0501, 0.05));
        assert!(!beyond(0.05, 0.05) && !beyond(-0.0499, 0.05));
    }
}
