//! The stack-forcing variants of DHLx1 R at SS 150 C, measured in ngspice (results from the
//! project cache, `$JLEAK_CACHE` or `.cache/jleak`). 150 C is a temperature of the solver's
//! tables: cold, the solver needs one sweep of the SRAM devices (8 decks) and the R sweep at
//! 150 C that tests/solver_sample.rs runs anyway; at 125 C it would need three of each.
//!
//! - the split footers leak less than the original in active mode, and are slower;
//! - the sleepy keeper in sleep mode leaks less than the original in every state, holds every
//!   state (outputs right after wake-up), and its active-mode leakage is within 2 % of the
//!   original's (the sleep devices are on);
//! - the own solver (tables of the cell's R devices and of the sleep devices' SRAM family in one
//!   circuit) gives every state's leakage, active and asleep, within the solver proof's bound of
//!   ngspice's;
//! - the variants' Liberty (SLEEP as a signal pin, one leakage_power per state and mode) reads
//!   back with jleak's reader and into OpenSTA with no Warning or Error (`sta/read_liberty.tcl`).
//!
//! Needs the kit, ngspice and `sta` on PATH.

use std::process::Command;
use std::sync::OnceLock;

use jleak::cell::catalogue::catalogue;
use jleak::kit::{Corner, Flavour, Kit, Pvt};
use jleak::liberty::read_liberty;
use jleak::spice::Cache;
use jleak::solver::proof::BOUND;
use jleak::variant::native::Mode;
use jleak::variant::transform::{Kind, SLEEP_PIN};
use jleak::variant::{batch, characterise, CellVariants};

const PVT: Pvt = Pvt { corner: Corner::SS, temp: 150.0 };

fn result() -> &'static CellVariants {
    static R: OnceLock<CellVariants> = OnceLock::new();
    R.get_or_init(|| {
        let kit = Kit::from_env().unwrap();
        let cache = Cache::from_env().unwrap();
        let cell = catalogue(&kit, &[Flavour::R]).unwrap().into_iter().find(|c| c.base == "DHLx1").unwrap();
        characterise(&kit, &cache, &cell, PVT).unwrap()
    })
}

#[test]
fn variants_trade_leakage_for_delay_and_the_keeper_retains_state() {
    let r = result();
    let o = &r.original;
    assert_eq!(o.active.len(), 6);
    let get = |k: Kind| r.variants.iter().find(|m| m.kind == Some(k));
    let sf = get(Kind::SplitFooter).unwrap();
    assert!(sf.mean_active() < 0.9 * o.mean_active(), "split footer {:e} vs {:e}", sf.mean_active(), o.mean_active());
    assert!(sf.delay.rise.max(sf.delay.fall) > o.delay.rise.max(o.delay.fall));
    let sk = get(Kind::SleepyKeeper).unwrap();
    assert_eq!(sk.sleep.len(), o.active.len());
    for (asleep, orig) in sk.sleep.iter().zip(&o.active) {
        assert!(asleep.power < orig.power, "{}: sleep {:e} W, original {:e} W", asleep.label, asleep.power, orig.power);
        assert!(asleep.retained, "{} lost its state: {:?}", asleep.label, asleep.outputs_awake);
        assert!(asleep.vddv > asleep.vssv, "{}: rails crossed", asleep.label);
    }
    assert!((sk.mean_active() / o.mean_active() - 1.0).abs() < 0.02);
    if let Some(sd) = get(Kind::SplitOffPath) {
        assert!(!r.split_off_path.is_empty() && sd.mean_active() < o.mean_active());
    }
}

#[test]
fn the_own_solver_agrees_with_ngspice_active_and_asleep() {
    let r = result();
    for m in std::iter::once(&r.original).chain(&r.variants) {
        let asleep = m.native.iter().filter(|n| n.mode == Mode::Sleep).count();
        assert_eq!(m.native.len() - asleep, m.active.len(), "{}: one native result per active state", m.cell);
        assert_eq!(asleep, m.sleep.len(), "{}: one native result per sleep state", m.cell);
        for n in &m.native {
            let e = n.error().unwrap_or_else(|| panic!("{} {}: {:?}", m.cell, n.label, n.failure));
            assert!(e.abs() < BOUND, "{} {} {:?}: native {:e} A, ngspice {:e} A", m.cell, n.label, n.mode, n.native.unwrap(), n.ngspice);
        }
    }
    let sk = r.variants.iter().find(|m| m.kind == Some(Kind::SleepyKeeper)).unwrap();
    assert!(sk.native.iter().any(|n| n.mode == Mode::Sleep), "the sleep mode went through the solver");
}

#[test]
fn variant_liberty_reads_cleanly_in_opensta() {
    let kit = Kit::from_env().unwrap();
    let cache = Cache::from_env().unwrap();
    let dir = tempfile::tempdir().unwrap();
    let paths = batch::write_libraries(&kit, &cache, std::slice::from_ref(result()), dir.path()).unwrap();
    assert_eq!(paths.len(), 1);
    let lib = read_liberty(&paths[0]).unwrap();
    let sk = lib.cell("DHLx1_SK_ASAP7_75t_R").expect("sleepy keeper cell");
    assert!(sk.pins.iter().any(|p| p.name == SLEEP_PIN));
    assert_eq!(sk.leakage_power.len(), 12, "6 states active + 6 asleep");
    assert!(sk.leakage_power.iter().all(|l| l.when.as_deref().is_some_and(|w| w.contains(SLEEP_PIN))));
    assert!(lib.cell("DHLx1_SF_ASAP7_75t_R").is_some());
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(concat!(env!("CARGO_MANIFEST_DIR"), "/sta/read_liberty.tcl"))
        .env("JLEAK_LIBS", paths[0].display().to_string())
        .output()
        .expect("running sta");
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "sta: {}\n{stdout}", out.status);
    assert!(!stdout.lines().any(|l| l.starts_with("Warning") || l.starts_with("Error")), "{stdout}");
    assert!(stdout.contains(": ok"), "{stdout}");
}
