//! Every kind of failed ngspice run, from a real run of a deck that fails that way
//! (tests/cases/failure-kinds/), classified once by the runner; and each retry ladder of the
//! project reacting to each kind as designed: the next rung, or an error that names what was
//! run and the kind. A hang is never cached and never moves a ladder; a failure by count is
//! remembered like any other that repeats.

use std::path::{Path, PathBuf};
use std::time::Duration;

use jleak::kit::Kit;
use jleak::spice::ladder::{CHECKS_AND_SIMULATOR, SIMULATOR};
use jleak::spice::limits::HANG;
use jleak::spice::{Cache, Deck, FailKind, Failure, Ladder, Limits, RunFailed};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/failure-kinds").join(name)
}

/// The deck `tests/cases/failure-kinds/<name>.sp` as it is, under the project's hang-breaker,
/// shortened to a second and a half for the deck that must reach it.
fn deck(name: &str) -> Deck {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
    let text = std::fs::read_to_string(case(&format!("{name}.sp"))).unwrap();
    Deck {
        template: format!("failure-kinds/{name}.sp"),
        label: format!("failure kind {name}"),
        text,
        includes: Vec::new(),
        osdi: kit.osdi().unwrap(),
        outputs: vec!["out.txt".into()],
        limits: Limits { hang: if name == "hang" { Duration::from_millis(1500) } else { HANG }, ..Limits::points(2000) },
        window: None,
    }
}

/// The decks and the kind each must give.
const KINDS: [(&str, FailKind); 6] = [
    ("timestep_too_small", FailKind::TimestepTooSmall),
    ("count_limit", FailKind::CountLimit),
    ("no_convergence", FailKind::NoConvergence),
    ("nan", FailKind::NaN),
    ("hang", FailKind::Hang),
    ("other", FailKind::Other),
];

fn kind_of(e: &anyhow::Error) -> Option<FailKind> {
    e.downcast_ref::<RunFailed>().map(|f| f.kind)
}

#[test]
fn each_failing_deck_gives_its_kind_and_repeats_unless_it_hung() {
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    for (name, want) in KINDS {
        let d = deck(name);
        let e = cache.run(&d).unwrap_err();
        assert_eq!(kind_of(&e), Some(want), "{name}: {e:#}");
        let text = format!("{e:#}");
        assert!(text.contains(&format!("failure kind {name}")) && text.contains(&format!("({})", want.name())), "{name}: the message names the deck and the kind: {text}");
        // run again: a failure that repeats is served from the store, a hang runs again
        let runs = cache.runs();
        let again = cache.run(&d).unwrap_err();
        assert_eq!(kind_of(&again), Some(want), "{name}, remembered: {again:#}");
        let ran = cache.runs() - runs;
        assert_eq!(ran, usize::from(want == FailKind::Hang), "{name}: ngspice processes on the second call");
    }
    let good = deck("good");
    let out = cache.run(&good).unwrap();
    assert!(out.file("out.txt").unwrap().contains("5.0"), "{:?}", out.files);
}

/// The project's ladders, by the kinds they move on after.
fn ladders() -> Vec<(&'static str, Ladder)> {
    vec![
        ("delay attempts", Ladder::new("delay", jleak::timing::delay::ATTEMPTS_MOVE_ON)),
        ("pin capacitance and constraint steps", Ladder::new("steps", &[FailKind::TimestepTooSmall])),
        ("settings of leakage, stacks, variants and the validator", Ladder::new("settings", CHECKS_AND_SIMULATOR)),
        ("settings without checks", Ladder::new("settings", SIMULATOR)),
    ]
}

#[test]
fn every_ladder_moves_on_or_stops_by_the_kind() {
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    for (name, want) in KINDS {
        let failing = deck(name);
        let good = deck("good");
        for (which, ladder) in ladders() {
            let got = ladder.climb([&failing, &good], |d| d.label.clone(), |d| cache.run(d).map_err(Failure::from));
            let moves = ladder.moves_on(want);
            match got {
                Ok(out) => {
                    assert!(moves, "{which} moved on after {name} ({want})");
                    assert!(out.files.contains_key("out.txt"));
                }
                Err(e) => {
                    assert!(!moves, "{which} stopped after {name} ({want}): {e}");
                    assert_eq!((e.kind(), e.tried.len(), e.untried), (want, 1, 1), "{which}, {name}");
                    assert!(e.to_string().contains(&format!("failure kind {name}")), "{which}: the error names the deck: {e}");
                }
            }
        }
        // no ladder moves past a hang or an unknown failure
        if matches!(want, FailKind::Hang | FailKind::Other) {
            assert!(ladders().iter().all(|(_, l)| !l.moves_on(want)), "{name}");
        }
    }
}
