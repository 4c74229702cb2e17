//! CI check: the fixed sample (DFFHQNx1 and DHLx1, R, SS 150 C) is written afresh and every
//! leakage value and pin capacitance in it agrees with the validator's own ngspice replay
//! within the 5 % tolerances.

mod validate_common;

use jleak::validate::Quantity;
use validate_common::{sample, validate};

#[test]
fn written_sample_validates_within_tolerance() {
    let s = sample();
    let v = validate("validate sample", &s.merged, false);
    assert!(v.failures.is_empty() && v.problems.is_empty(), "{}", v.summary());
    assert_eq!(v.exit_code(), 0, "{}", v.summary());
    let leak = v.checks.iter().filter(|c| matches!(c.quantity, Quantity::Leakage { .. })).count();
    // 8 states of the flop, 6 of the latch; CLK and D of each with three capacitance attributes
    assert_eq!((leak, v.checks.len() - leak), (14, 12));
    assert!(v.checks.iter().all(|c| c.passes() && c.expected > 0.0));
}
