//! A deck's outcome does not depend on how loaded the machine is: one real deck (the set-up
//! transient of DHLx1's four leakage states, R at SS 150 C) run idle and again with three
//! other ngspice processes on the same core, under the same count limits, ends the same way
//! with the same numbers, byte for byte: once where it finishes, and once where its count of
//! time points stops it. The test process pins itself (and so every ngspice it starts) to one
//! core; it is alone in its test binary, so no other test shares the pinning.

use std::process::{Child, Command, Stdio};

use jleak::cell::catalogue::catalogue;
use jleak::cell::leakage::{tran_deck, Frame, Hold, LeakageJob, Start};
use jleak::cell::states::Behaviour;
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::spice::{judge, Deck, FailKind, Limits, Ngspice, Outcome};

/// The first core this process may run on.
fn first_core() -> String {
    let status = std::fs::read_to_string("/proc/self/status").unwrap();
    let list = status.lines().find_map(|l| l.strip_prefix("Cpus_allowed_list:")).expect("Cpus_allowed_list").trim().to_string();
    list.split([',', '-']).next().unwrap().to_string()
}

/// Pins every thread of this process to `core` (children inherit it).
fn pin_self(core: &str) {
    let ok = Command::new("taskset").args(["-a", "-p", "-c", core, &std::process::id().to_string()]).stdout(Stdio::null()).status().expect("taskset (util-linux)");
    assert!(ok.success(), "taskset could not pin the test to core {core}");
}

/// An ngspice process that keeps one core busy for hours (a 10^12-point transient), in its own
/// folder.
fn busy(dir: &std::path::Path, k: usize) -> Child {
    let d = dir.join(format!("busy{k}"));
    std::fs::create_dir_all(&d).unwrap();
    std::fs::write(d.join("busy.sp"), "* busy\nV1 a 0 SIN(0 1 1G)\nR1 a 0 1k\n.control\ntran 1f 1m\n.endc\n.end\n").unwrap();
    Command::new("ngspice").args(["-b", "busy.sp"]).current_dir(&d).env("HOME", &d).stdout(Stdio::null()).stderr(Stdio::null()).spawn().expect("ngspice")
}

/// The busy processes' CPU share while the deck ran must show that they really competed.
fn cpu_of(pid: u32) -> f64 {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap_or_default();
    let rest = stat.rsplit_once(") ").map_or("", |r| r.1);
    let f: Vec<&str> = rest.split_whitespace().collect();
    let ticks = |i: usize| f.get(i).and_then(|v| v.parse::<f64>().ok()).unwrap_or(0.0);
    (ticks(11) + ticks(12)) / 100.0
}

/// What must be the same between the two runs: the ending, the counts and every output file.
fn signature(deck: &Deck, o: &Outcome) -> String {
    let verdict = match judge(deck, o) {
        Ok(out) => format!("ok, files {:?}", out.files),
        Err(f) => format!("failed ({}), files {:?}", f.kind, o.files),
    };
    format!("{:?} {:?} {verdict}", o.ending, o.counts)
}

#[test]
fn a_deck_ends_the_same_way_idle_and_loaded() {
    let kit = Kit::from_env().unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "DHLx1").unwrap();
    let job = LeakageJob { kit: &kit, cell, corner: Corner::SS, vdd: corner_vdd(&kit, Corner::SS).unwrap(), temp: 150.0 };
    let states = Behaviour::of(cell).unwrap().states().unwrap();
    let ids: Vec<usize> = (0..states.len()).collect();
    let hold = Hold { length: 10e-6, sample: false, whole: false, probe: false };
    let finishing = tran_deck(&job, &states, &ids, "method=gear", (Start::OperatingPoint, Frame::Shifted), hold).unwrap();
    // the same deck with a count of time points it cannot finish within
    let stopped = {
        let limits = Limits::points(150);
        let d = tran_deck(&job, &states, &ids, "method=gear", (Start::OperatingPoint, Frame::Shifted), hold).unwrap();
        Deck { text: d.text.replace(&finishing.limits.control_lines(), &limits.control_lines()), limits, ..d }
    };
    assert_ne!(stopped.text, finishing.text);
    let ng = Ngspice::locate().unwrap();
    let core = first_core();
    pin_self(&core);
    let run = |d: &Deck| {
        let o = ng.execute(d).unwrap();
        let _ = std::fs::remove_dir_all(&o.run_dir);
        o
    };
    let idle: Vec<Outcome> = [&finishing, &stopped].iter().map(|d| run(d)).collect();
    let tmp = tempfile::tempdir().unwrap();
    let mut others: Vec<Child> = (0..3).map(|k| busy(tmp.path(), k)).collect();
    let before: Vec<f64> = others.iter().map(|c| cpu_of(c.id())).collect();
    let loaded: Vec<Outcome> = [&finishing, &stopped].iter().map(|d| run(d)).collect();
    let competed: f64 = others.iter().zip(&before).map(|(c, b)| cpu_of(c.id()) - b).sum();
    for c in &mut others {
        let _ = c.kill();
        let _ = c.wait();
    }
    assert!(judge(&finishing, &idle[0]).is_ok(), "the finishing deck runs: {}", signature(&finishing, &idle[0]));
    let e = judge(&stopped, &idle[1]).unwrap_err();
    assert_eq!(e.kind, FailKind::CountLimit, "{e}");
    assert_eq!(idle[1].counts.accepted, 150, "stopped at its count: {:?}", idle[1].counts);
    for (k, d) in [&finishing, &stopped].iter().enumerate() {
        assert_eq!(signature(d, &idle[k]), signature(d, &loaded[k]), "{}: idle and loaded differ", d.describe());
    }
    // the three others took CPU time on the same core while the decks ran
    let (cpu_idle, cpu_loaded) = (idle.iter().filter_map(|o| o.cpu).sum::<f64>(), loaded.iter().filter_map(|o| o.cpu).sum::<f64>());
    println!(
        "pinned to core {core}: ngspice CPU {cpu_idle:.2} s idle, {cpu_loaded:.2} s loaded; the three others used {competed:.2} s of CPU meanwhile; same endings, counts and outputs"
    );
    assert!(competed > 0.5 * cpu_idle, "the load did not compete: {competed:.2} s of CPU by the others");
}
