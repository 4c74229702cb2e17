//! The configuration held to the spec. The values below are the product's specification as the
//! brief (`../shared/reference/mission.md`) and the kit's Liberty headers state it, typed here
//! once; every place that uses them is compared with them: the code's spec module
//! (`src/spec.rs`) and its tolerance constants, the corner lists of every Makefile target (as
//! `make -n` expands them), the SDC and Tcl under `sta/` and `yosys/`, the derates (none), the
//! RC (SPEF) paired with each corner, and the supplies of the kit's headers and of the committed
//! libraries. Each comparison also runs on a copy changed just past the spec (a corner dropped,
//! a value moved), which must be caught.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use jleak::kit::{corner_vdd, Corner, Flavour, Kit, Pvt};
use jleak::timing::delay::NetlistKind;

// ---- the spec ------------------------------------------------------------------------------

/// Sign-off corners: SS and FF at −40, 125 and 150 °C.
const SIGNOFF: [&str; 6] = ["SS_M40C", "SS_125C", "SS_150C", "FF_M40C", "FF_125C", "FF_150C"];
/// The kit's shipped corners, where the product is compared with the kit's tables.
const SHIPPED: [&str; 3] = ["TT_25C", "FF_0C", "SS_100C"];
/// Supply per process corner (V), as the kit's Liberty headers give it.
const SUPPLY: [(Corner, f64); 3] = [(Corner::SS, 0.63), (Corner::TT, 0.70), (Corner::FF, 0.77)];
/// Worst error against transistor-level runs at points the fit never saw.
const TRANSISTOR_WORST: f64 = 0.05;
/// Worst error over whole timed paths.
const PATH_WORST: f64 = 0.10;
/// Median error against the kit's timing tables: extracted and plain netlists.
const KIT_TIMING_MEDIAN: [(NetlistKind, f64); 2] = [(NetlistKind::Extracted, 0.10), (NetlistKind::Schematic, 0.25)];
/// Median error against the kit's leakage.
const KIT_LEAKAGE_MEDIAN: f64 = 0.50;
/// The SPEF that goes with every corner (one extraction, no RC corners).
const SPEF: &str = "sta/path_design.spef";
/// The timed designs' constraints: file and its commands, exactly (whitespace normalised).
const SDC: [(&str, &[&str]); 3] = [
    (
        "sta/path_design.sdc",
        &[
            "create_clock -name clk -period 1000 [get_ports clk]",
            "set_propagated_clock [all_clocks]",
            "set_input_transition 20 [all_inputs]",
            "set_input_delay 0 -clock clk [get_ports {d en se}]",
            "set_output_delay 0 -clock clk [get_ports q]",
            "set_load 2 [get_ports q]",
        ],
    ),
    (
        "sta/pipeline.sdc",
        &[
            "create_clock -name clk -period 500 [get_ports clk]",
            "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
            "set_output_delay 0 -clock clk [all_outputs]",
        ],
    ),
    ("yosys/constr.sdc", &["set_driving_cell BUFx2_ASAP7_75t_R", "set_load 2.0"]),
];

/// What a Makefile target's ngspice runs must cover.
#[derive(Debug)]
enum Corners {
    /// Exactly these PVT corners (each jleak invocation of the target).
    Exact(&'static [&'static [&'static str]]),
    /// A sample: one or more of the sign-off corners, nothing else.
    SignoffSample,
    /// Process corners only (the command runs every temperature itself).
    Process(&'static [&'static str]),
    /// No corner flags: the command's own default, the spec's shipped corners.
    ShippedDefault,
    /// No corner selection (no jleak run, or one without corners).
    None,
}

const ALL_PRODUCT: &[&str] = &["SS_M40C", "SS_125C", "SS_150C", "FF_M40C", "FF_125C", "FF_150C", "TT_25C", "FF_0C", "SS_100C"];

/// Every Makefile target and what its corners must be.
const TARGETS: [(&str, Corners); 32] = [
    ("run", Corners::SignoffSample),
    ("liberty", Corners::Exact(&[ALL_PRODUCT])),
    ("timing", Corners::Exact(&[&SIGNOFF])),
    ("timing-kit", Corners::Exact(&[&SHIPPED, &SHIPPED])),
    ("constraints", Corners::Exact(&[&SHIPPED])),
    ("kit-compare", Corners::ShippedDefault),
    ("bench-product", Corners::Exact(&[ALL_PRODUCT])),
    ("bench", Corners::SignoffSample),
    ("bench-solver", Corners::SignoffSample),
    ("validate", Corners::SignoffSample),
    ("validate-timing", Corners::SignoffSample),
    ("timing-sample", Corners::SignoffSample),
    ("hot-sample", Corners::SignoffSample),
    ("bench-constraints", Corners::SignoffSample),
    ("components", Corners::SignoffSample),
    ("variants", Corners::SignoffSample),
    ("sweep", Corners::Process(&["SS", "TT", "FF"])),
    ("fit", Corners::Process(&["SS", "TT", "FF"])),
    ("stacks", Corners::Process(&["SS", "TT", "FF"])),
    ("solver-tables", Corners::Process(&["SS", "TT", "FF"])),
    // the own solver's proof at its held-out temperatures (0 and 125 C), hot and cold corner
    ("prove-solver", Corners::Exact(&[&["SS_0C", "SS_125C", "FF_0C", "FF_125C"]])),
    ("catalogue", Corners::None),
    ("test", Corners::None),
    ("build", Corners::None),
    ("reports", Corners::None),
    ("clean-cache", Corners::None),
    ("fuzz", Corners::None),
    // a release writes the product: every corner
    ("release", Corners::Exact(&[ALL_PRODUCT])),
    ("release-check", Corners::None),
    ("variants-publish", Corners::None),
    ("bench-sweep", Corners::None),
    ("bench-liberty", Corners::None),
];

// ---- helpers -------------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pvt_name(corner: &str, temp: f64) -> String {
    if temp < 0.0 {
        format!("{corner}_M{}C", -temp)
    } else {
        format!("{corner}_{temp}C")
    }
}

/// The targets a Makefile defines (`name:` at the start of a line, not a variable).
fn makefile_targets(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for l in text.lines() {
        if l.starts_with(['\t', '#', ' ', '.']) || l.contains(":=") || l.contains("?=") || l.contains("+=") {
            continue;
        }
        if let Some((head, _)) = l.split_once(':') {
            for t in head.split_whitespace() {
                if !t.contains('$') && !out.contains(&t.to_string()) {
                    out.push(t.to_string());
                }
            }
        }
    }
    out
}

/// The recipe of `target` alone, as `make -n` expands it (every other target taken as made).
fn dry_run(makefile: &Path, target: &str, targets: &[String]) -> String {
    let mut c = Command::new("make");
    c.env_clear().env("PATH", std::env::var_os("PATH").unwrap_or_default()).env("HOME", std::env::var_os("HOME").unwrap_or_default());
    c.arg("-n").arg("-f").arg(makefile).current_dir(root());
    for t in targets.iter().filter(|t| *t != target) {
        c.arg("-o").arg(t);
    }
    let out = c.arg(target).output().expect("running make -n");
    assert!(out.status.success(), "make -n {target}: {}", String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout).to_string()
}

/// One jleak invocation's corner selection: (subcommand, PVT names, or process corners only).
#[derive(Debug)]
struct Invocation {
    sub: String,
    pvts: BTreeSet<String>,
    has_corner_flags: bool,
}

/// Every `jleak` invocation of a dry run, with the PVT corners its flags select (--corner x
/// --temp[s], --pvt, --signoff, --shipped; `liberty`/`timing`/`flow` default to 150 C).
fn invocations(dry: &str) -> Vec<Invocation> {
    let mut out = Vec::new();
    for piece in dry.split("target/release/jleak ").skip(1) {
        let words: Vec<&str> = piece.split(|c: char| c.is_whitespace() || c == ';').filter(|w| !w.is_empty()).take_while(|w| !["||", "&&", "done", "|"].contains(w)).collect();
        let sub = words[0].to_string();
        let list = |flag: &str| -> Option<Vec<String>> {
            words.iter().position(|w| *w == flag).map(|i| words[i + 1].trim_matches('"').split(',').map(str::to_string).collect())
        };
        let corners = list("--corner");
        let temps = list("--temp").or_else(|| list("--temps"));
        let mut pvts = BTreeSet::new();
        let has_corner_flags = corners.is_some() || list("--pvt").is_some() || words.contains(&"--signoff") || words.contains(&"--shipped");
        if let Some(p) = list("--pvt") {
            pvts.extend(p.into_iter().map(|s| s.to_ascii_uppercase()));
        }
        if let Some(cs) = &corners {
            match &temps {
                Some(ts) => {
                    for c in cs {
                        for t in ts {
                            pvts.insert(pvt_name(c, t.parse().unwrap_or_else(|_| panic!("temperature {t} in {piece}"))));
                        }
                    }
                }
                None if ["liberty", "timing", "flow"].contains(&sub.as_str()) => {
                    pvts.extend(cs.iter().map(|c| pvt_name(c, 150.0)));
                }
                None => pvts.extend(cs.iter().cloned()),
            }
        }
        if words.contains(&"--signoff") {
            pvts.extend(SIGNOFF.iter().map(|s| s.to_string()));
        }
        if words.contains(&"--shipped") {
            pvts.extend(SHIPPED.iter().map(|s| s.to_string()));
        }
        out.push(Invocation { sub, pvts, has_corner_flags });
    }
    out
}

/// Mismatches of one target's invocations against what the spec wants of it.
fn target_mismatches(target: &str, want: &Corners, got: &[Invocation]) -> Vec<String> {
    let set = |s: &[&str]| s.iter().map(|x| x.to_string()).collect::<BTreeSet<_>>();
    let signoff = set(&SIGNOFF);
    let mut bad = Vec::new();
    match want {
        Corners::None => {
            for inv in got.iter().filter(|i| i.has_corner_flags || !i.pvts.is_empty()) {
                bad.push(format!("{target}: jleak {} selects corners {:?} but is classified as selecting none", inv.sub, inv.pvts));
            }
        }
        Corners::Exact(each) => {
            if got.len() != each.len() {
                bad.push(format!("{target}: {} jleak invocations, the spec table has {}", got.len(), each.len()));
            }
            for (inv, want) in got.iter().zip(each.iter()) {
                if inv.pvts != set(want) {
                    bad.push(format!("{target}: jleak {} covers {:?}, the spec wants {:?}", inv.sub, inv.pvts, set(want)));
                }
            }
        }
        Corners::SignoffSample => {
            if got.is_empty() {
                bad.push(format!("{target}: no jleak invocation"));
            }
            for inv in got.iter().filter(|i| i.sub != "variants-publish") {
                if inv.pvts.is_empty() || !inv.pvts.is_subset(&signoff) {
                    bad.push(format!("{target}: jleak {} runs at {:?}, not a sample of the sign-off corners", inv.sub, inv.pvts));
                }
            }
        }
        Corners::Process(cs) => {
            for inv in got {
                if inv.pvts != set(cs) {
                    bad.push(format!("{target}: jleak {} covers {:?}, the spec wants the process corners {:?}", inv.sub, inv.pvts, cs));
                }
            }
        }
        Corners::ShippedDefault => {
            for inv in got.iter().filter(|i| i.has_corner_flags) {
                bad.push(format!("{target}: jleak {} overrides the shipped corners with {:?}", inv.sub, inv.pvts));
            }
        }
    }
    bad
}

/// Every target of a Makefile against the spec table.
fn makefile_mismatches(makefile: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(makefile).unwrap();
    let targets = makefile_targets(&text);
    let mut bad = Vec::new();
    for t in &targets {
        match TARGETS.iter().find(|(n, _)| n == t) {
            Some((_, want)) => bad.extend(target_mismatches(t, want, &invocations(&dry_run(makefile, t, &targets)))),
            None => bad.push(format!("target {t} is not in tests/spec.rs's table: say which corners it must cover")),
        }
    }
    for (t, _) in TARGETS.iter().filter(|(n, _)| !targets.iter().any(|x| x == n)) {
        // a target the table names that the Makefile lacks is fine only for optional ones
        if !["bench-sweep", "variants-publish"].contains(t) {
            bad.push(format!("the spec table names target {t}, which the Makefile does not define"));
        }
    }
    bad
}

fn normalise(line: &str) -> String {
    line.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// An SDC's commands against the spec's list, in order.
fn sdc_mismatches(text: &str, want: &[&str]) -> Vec<String> {
    let got: Vec<String> = text.lines().map(|l| normalise(l.split('#').next().unwrap_or(""))).filter(|l| !l.is_empty()).collect();
    let want: Vec<String> = want.iter().map(|w| normalise(w)).collect();
    if got == want {
        Vec::new()
    } else {
        vec![format!("commands {got:?}, the spec's {want:?}")]
    }
}

/// Source files under a folder with their text.
fn sources(dir: &Path, ext: &str) -> Vec<(PathBuf, String)> {
    let mut out = Vec::new();
    for e in std::fs::read_dir(dir).unwrap().flatten() {
        let p = e.path();
        if p.is_dir() {
            out.extend(sources(&p, ext));
        } else if p.extension().is_some_and(|x| x == ext) {
            out.push((p.clone(), std::fs::read_to_string(&p).unwrap()));
        }
    }
    out
}

/// Numerical tolerances of the solvers and of exact equalities: not product bounds, so not in
/// the spec.
const NUMERICAL: [(&str, &str); 5] = [
    ("NEWTON_TOL", "the own MNA solver's Newton step convergence"),
    ("CHGTOL", "ngspice's charge tolerance in the constraint decks' truncation-error control (a simulator setting, not a gate)"),
    ("REL_KCL_TOL", "the stack solver's KCL convergence"),
    ("MIX_TOL", "the component split's least-squares residual"),
    ("REL_TOL", "OpenSTA's report_power against the sum of the states: an equality to print precision"),
];

/// Tolerance constants defined by a number anywhere but the spec module, and bound functions
/// with their own numbers.
fn tolerance_definitions(file: &str, text: &str) -> Vec<String> {
    let mut bad = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let t = l.trim_start();
        let Some(rest) = t.strip_prefix("pub const ").or_else(|| t.strip_prefix("const ")) else {
            if t.contains("fn bound(") {
                bad.push(format!("{file}:{}: a bound function of its own: {t}", i + 1));
            }
            continue;
        };
        let Some((name, value)) = rest.split_once(':') else { continue };
        let named = ["TOL", "BOUND", "WORST", "MEDIAN"].iter().any(|k| name.contains(k));
        let value = value.split_once('=').map(|(_, v)| v.trim().trim_end_matches(';')).unwrap_or("");
        if named && value.parse::<f64>().is_ok() && !NUMERICAL.iter().any(|(n, _)| *n == name.trim()) {
            bad.push(format!("{file}:{}: {} = {value} defined outside src/spec.rs", i + 1, name.trim()));
        }
    }
    bad
}

/// A supply read from a kit header against the spec's.
fn supply_mismatch(corner: Corner, volts: f64) -> Option<String> {
    let want = SUPPLY.iter().find(|(c, _)| *c == corner).unwrap().1;
    ((volts - want).abs() > 1e-6).then(|| format!("{corner}: {volts} V, the spec's {want} V"))
}

// ---- the tests -----------------------------------------------------------------------------

#[test]
fn spec_module_holds_the_spec() {
    let names = |p: &[Pvt]| p.iter().map(Pvt::name).collect::<Vec<_>>();
    assert_eq!(names(&jleak::spec::SIGNOFF), SIGNOFF);
    assert_eq!(names(&jleak::spec::SHIPPED), SHIPPED);
    for (c, v) in SUPPLY {
        assert_eq!(jleak::spec::supply(c), v, "{c}");
    }
    assert_eq!(jleak::spec::TRANSISTOR_WORST, TRANSISTOR_WORST);
    assert_eq!(jleak::spec::PATH_WORST, PATH_WORST);
    assert_eq!(jleak::spec::KIT_LEAKAGE_MEDIAN, KIT_LEAKAGE_MEDIAN);
    for (k, v) in KIT_TIMING_MEDIAN {
        assert_eq!(jleak::spec::kit_timing_median(k), v, "{k:?}");
    }
    assert!(jleak::spec::DERATES.is_empty(), "the spec has no derates: {:?}", jleak::spec::DERATES);
}

/// Every gate's tolerance is the spec module's: the validator's per quantity, the off-grid
/// constraint check, the own solver's, the whole-path one and the kit medians.
#[test]
fn tolerances_in_code_are_the_spec() {
    use jleak::timing::constraint::offgrid;
    use jleak::validate::{self, path, timing};
    for (what, v) in [
        ("validate::LEAKAGE_TOL", validate::LEAKAGE_TOL),
        ("validate::CAP_TOL", validate::CAP_TOL),
        ("validate::timing::TIMING_TOL", timing::TIMING_TOL),
        ("offgrid::TOL", offgrid::TOL),
        ("solver::proof::BOUND", jleak::solver::proof::BOUND),
    ] {
        assert_eq!(v, TRANSISTOR_WORST, "{what}");
    }
    assert_eq!(path::PATH_TOL, PATH_WORST);
    let mut bad = Vec::new();
    for dir in ["src", "tests"] {
        for (p, text) in sources(&root().join(dir), "rs") {
            let rel = p.strip_prefix(root()).unwrap().display().to_string();
            if rel != "src/spec.rs" && rel != "tests/spec.rs" {
                bad.extend(tolerance_definitions(&rel, &text));
            }
        }
    }
    assert!(bad.is_empty(), "tolerances defined outside the spec module:\n{}", bad.join("\n"));
    // the scan catches a constant of its own and a second bound function
    assert_eq!(tolerance_definitions("x.rs", "pub const TIMING_TOL: f64 = 0.05;\n").len(), 1);
    assert_eq!(tolerance_definitions("x.rs", "const PATH_WORST: f64 = 0.1;\nfn bound(n: K) -> f64 { 0.1 }\n").len(), 2);
    assert!(tolerance_definitions("x.rs", "pub const TOL: f64 = crate::spec::TRANSISTOR_WORST;\n").is_empty());
}

#[test]
fn every_makefile_target_covers_the_spec_corners() {
    let bad = makefile_mismatches(&root().join("Makefile"));
    assert!(bad.is_empty(), "Makefile against the spec:\n{}", bad.join("\n"));
}

/// The same comparison on copies of the Makefile changed just past the spec: `make timing`
/// without −40 C, `make liberty` without the shipped corners, a sample at a corner that is not
/// a sign-off one.
#[test]
fn a_changed_makefile_corner_is_caught() {
    let text = std::fs::read_to_string(root().join("Makefile")).unwrap();
    let tmp = tempfile::tempdir().unwrap();
    let cases = [
        ("--corner SS,FF --temp -40,125,150 --netlist extracted --constraints", "--corner SS,FF --temp 125,150 --netlist extracted --constraints", "timing:"),
        ("--temp -40,125,150 --shipped --out out", "--temp -40,125,150 --out out", "liberty:"),
        ("--corner SS --temp 150 --cell DFFHQNx1 --out out/run", "--corner SS --temp 100 --cell DFFHQNx1 --out out/run", "run:"),
        ("--pvt TT_25C,FF_0C,SS_100C --netlist cdl,extracted", "--pvt TT_25C,FF_0C --netlist cdl,extracted", "constraints:"),
    ];
    for (from, to, target) in cases {
        assert!(text.contains(from), "the Makefile no longer holds `{from}`: update this case");
        let copy = tmp.path().join("Makefile");
        std::fs::write(&copy, text.replacen(from, to, 1)).unwrap();
        let bad = makefile_mismatches(&copy);
        assert!(bad.iter().any(|b| b.starts_with(target)), "changing `{from}` to `{to}` was not caught: {bad:?}");
    }
}

#[test]
fn sdc_files_hold_the_spec_constraints() {
    for (file, want) in SDC {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let bad = sdc_mismatches(&text, want);
        assert!(bad.is_empty(), "{file}: {}", bad.join("; "));
        // a value moved just past the spec is caught
        let moved = want[0].replacen(char::is_numeric, "9", 1);
        assert!(!sdc_mismatches(&text.replacen(want[0], &moved, 1), want).is_empty(), "{file}: a changed first command passed");
    }
    // every SDC in the repository is one of these
    let mut all = sources(&root().join("sta"), "sdc");
    all.extend(sources(&root().join("yosys"), "sdc"));
    for (p, _) in all {
        let rel = p.strip_prefix(root()).unwrap().display().to_string();
        assert!(SDC.iter().any(|(f, _)| *f == rel), "{rel} is not in the spec's SDC table");
    }
    // the code reads the path design's SDC from the spec's file, and the path replay takes its values
    assert_eq!(jleak::spec::PATH_DESIGN_SDC, SDC[0].0);
    let sdc = jleak::validate::sdc::Sdc::read(&root().join(SDC[0].0)).unwrap();
    assert_eq!((sdc.period, sdc.input_transition, sdc.input_delay, sdc.output_delay, sdc.load), (1000.0, 20.0, 0.0, 0.0, 2.0));
}

/// The Tcl scripts set no constraint of their own: they read the SDC files.
#[test]
fn tcl_scripts_take_constraints_from_the_sdc() {
    let setters = ["create_clock", "set_input_transition", "set_input_delay", "set_output_delay", "set_load", "set_driving_cell", "set_clock_uncertainty"];
    for (p, text) in sources(&root().join("sta"), "tcl") {
        for (i, l) in text.lines().enumerate() {
            let code = l.split('#').next().unwrap_or("").trim();
            assert!(!setters.iter().any(|s| code.split_whitespace().next() == Some(s)), "{}:{}: sets `{code}` itself", p.display(), i + 1);
        }
    }
    let path = std::fs::read_to_string(root().join("sta/path.tcl")).unwrap();
    assert!(path.contains("read_sdc $env(JLEAK_PATH_SDC)") && path.contains("read_spef $env(JLEAK_SPEF)"));
    let mapped = std::fs::read_to_string(root().join("sta/mapped.tcl")).unwrap();
    assert!(mapped.contains("read_sdc $env(JLEAK_SDC)"));
}

/// No derate anywhere: none in the Tcl, SDC and Yosys scripts, no k-factors or OCV in the
/// committed libraries the writer produced.
#[test]
fn no_derate_is_applied() {
    let derates = ["set_timing_derate", "set_clock_uncertainty", "set_max_time_borrow"];
    let mut files = sources(&root().join("sta"), "tcl");
    for (dir, ext) in [("sta", "sdc"), ("yosys", "sdc"), ("yosys", "ys")] {
        files.extend(sources(&root().join(dir), ext));
    }
    for (p, text) in &files {
        for d in derates {
            assert!(!text.contains(d), "{} applies {d}", p.display());
        }
    }
    let mut libs = sources(&root().join("liberty"), "lib");
    libs.extend(sources(&root().join("tests/cases"), "lib"));
    assert!(!libs.is_empty());
    let has_derate = |text: &str| text.lines().any(|l| {
        let t = l.trim_start();
        t.starts_with("k_process_") || t.starts_with("k_temp_") || t.starts_with("k_volt_") || t.starts_with("ocv_") || t.contains("timing_derate")
    });
    for (p, text) in &libs {
        assert!(!has_derate(text), "{} carries a derate (k-factor or OCV)", p.display());
    }
    assert!(has_derate("library (x) {\n  k_temp_cell_rise : 0.001;\n}"), "the k-factor check must catch one");
}

#[test]
fn every_corner_has_its_spef() {
    for p in jleak::spec::product_corners() {
        assert_eq!(jleak::spec::spef(p), SPEF, "{}", p.name());
        let (_, spef, _) = jleak::validate::path::design_files(p);
        assert!(spef.ends_with(SPEF) && spef.is_file(), "{}: {}", p.name(), spef.display());
    }
    assert_eq!(jleak::spec::product_corners().len(), SIGNOFF.len() + SHIPPED.len());
}

/// The kit's headers give the spec's supplies, the code reads them, and every committed library
/// was written at its corner's supply.
#[test]
fn supplies_match_the_kit_and_the_spec() {
    let kit = Kit::from_env().expect("the ASAP7 kit ($PDK_ROOT, $FLOW_HOME)");
    for (c, _) in SUPPLY {
        for f in Flavour::ALL {
            let lib = jleak::liberty::read_liberty(&kit.seq_liberty(f, c).unwrap()).unwrap();
            let vdd = lib.header.voltage_map.iter().find(|v| v.name == "VDD").unwrap().voltage;
            assert_eq!(supply_mismatch(c, vdd), None, "kit header {f} {c}");
            assert_eq!(supply_mismatch(c, lib.header.nom_voltage.unwrap()), None, "kit nom_voltage {f} {c}");
        }
        assert_eq!(supply_mismatch(c, corner_vdd(&kit, c).unwrap()), None, "kit::corner_vdd {c}");
    }
    assert!(supply_mismatch(Corner::SS, 0.64).is_some() && supply_mismatch(Corner::FF, 0.70).is_some());
    let mut libs = sources(&root().join("liberty"), "lib");
    libs.extend(sources(&root().join("tests/cases"), "lib"));
    for (p, text) in libs {
        let name = p.file_name().unwrap().to_str().unwrap();
        let corner = ["SS", "TT", "FF"].into_iter().find(|c| name.contains(&format!("_{c}_"))).map(|c| c.parse::<Corner>().unwrap());
        let corner = corner.unwrap_or(Corner::SS); // the samples without a corner in their name are SS 150 C
        let lib = jleak::liberty::read_liberty(&p).unwrap();
        assert!(text.contains("nom_voltage"), "{name}");
        assert_eq!(supply_mismatch(corner, lib.header.nom_voltage.unwrap()), None, "{name}");
        let vdd = lib.header.voltage_map.iter().find(|v| v.name == "VDD").unwrap().voltage;
        assert_eq!(supply_mismatch(corner, vdd), None, "{name}");
    }
}
