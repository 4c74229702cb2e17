//! The written Liberty in the tools that will consume it (see
//! ../shared/notes/opensta-yosys-liberty.md):
//!
//! - OpenSTA reads every written file (per-cell and merged) with no Warning or Error
//!   (`sta/read_liberty.tcl`);
//! - OpenSTA's `report_power` leakage of `sta/seq_design.v`, with every input port and every
//!   sequential output forced (`sta/power.tcl`, Recipe A), equals per instance and in total the
//!   `leakage_power` values this test selects itself by evaluating each `when` of the library
//!   (read with `jleak::liberty`) under the forced values, for several assignments;
//! - Yosys maps `yosys/counter.v`'s flops and latches onto the written cells with
//!   `dfflibmap -liberty <written lib>` and the rest onto the kit's INVBUF + SIMPLE libraries with
//!   abc (`yosys/map.ys`).
//!
//! The libraries are written afresh into a temporary folder by the built `jleak` binary
//! (`liberty --cell all --flavour R --corner SS --temp 150`); ngspice results come from the
//! project cache (`.cache/jleak`, or `$JLEAK_CACHE`), so a warm run takes seconds.
//! Needs `sta` and `yosys` on PATH and `$FLOW_HOME` for the kit's combinational Liberty.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;
use std::time::Instant;

use jleak::liberty::{read_liberty, Cell, Direction, Expr, Library};

const FLAVOUR: &str = "R";
const CORNER: &str = "SS";
const TEMP: &str = "150";
const MERGED: &str = "jleak_SEQ_RVT_SS_150C.lib";
const CELLS: &[&str] = &[
    "DFFHQNx1",
    "DFFLQNx1",
    "SDFHx2",
    "DFFASRHQNx1",
    "DHLx1",
    "DLLx2",
    "ICGx1",
];
const SUFFIX: &str = "_ASAP7_75t_R";
/// float32 printing in OpenSTA: ~7 significant digits.
const REL_TOL: f64 = 1e-6;

fn manifest() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Serialises library generation, so that with a cold cache only the first test runs ngspice and
/// the others find its results in the cache.
static GENERATE: Mutex<()> = Mutex::new(());

/// The written libraries, in a temporary folder removed when this is dropped.
struct Written {
    _dir: tempfile::TempDir,
    /// Per-cell files, in the order of [`CELLS`].
    per_cell: Vec<PathBuf>,
    merged: PathBuf,
}

fn show(out: &Output) -> String {
    format!(
        "status: {}\n--- stdout ---\n{}\n--- stderr ---\n{}",
        out.status,
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    )
}

fn write_libraries() -> Written {
    let _guard = GENERATE.lock().unwrap_or_else(|e| e.into_inner());
    let dir = tempfile::tempdir().unwrap();
    let t = Instant::now();
    // The binary honours $JLEAK_CACHE itself (inherited); otherwise it uses <repo>/.cache/jleak.
    let out = Command::new(env!("CARGO_BIN_EXE_jleak"))
        .current_dir(manifest())
        .args([
            "liberty",
            "--cell",
            "all",
            "--flavour",
            FLAVOUR,
            "--corner",
            CORNER,
            "--temp",
            TEMP,
            "-o",
        ])
        .arg(dir.path())
        .output()
        .expect("running jleak");
    assert!(out.status.success(), "jleak liberty failed\n{}", show(&out));
    eprintln!("jleak liberty: {:.1} s", t.elapsed().as_secs_f64());
    let lib = dir.path().join("lib");
    let per_cell: Vec<PathBuf> = CELLS
        .iter()
        .map(|c| {
            lib.join(format!("{CORNER}_{TEMP}C"))
                .join(format!("{c}{SUFFIX}.lib"))
        })
        .collect();
    let merged = lib.join(MERGED);
    for f in per_cell.iter().chain([&merged]) {
        assert!(
            f.is_file(),
            "jleak liberty did not write {}\n{}",
            f.display(),
            show(&out)
        );
    }
    Written {
        _dir: dir,
        per_cell,
        merged,
    }
}

fn sta(script: &Path, env: &[(&str, &str)]) -> Output {
    let mut cmd = Command::new("sta");
    cmd.args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .current_dir(manifest());
    for (k, v) in env {
        cmd.env(k, v);
    }
    cmd.output().expect("running sta (is it on PATH?)")
}

/// Lines of `text` that start with Warning or Error (how OpenSTA prints both, on stdout).
fn warning_lines(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|l| l.starts_with("Warning") || l.starts_with("Error"))
        .collect()
}

// ---------------------------------------------------------------------------------------------
// 1. read_liberty

#[test]
fn sta_reads_every_written_library_without_warnings() {
    let w = write_libraries();
    let script = manifest().join("sta/read_liberty.tcl");
    let mut failures = Vec::new();
    // One sta process per file: the per-cell files and the merged one share a library() name,
    // which in one session would itself be Warning 1140.
    for lib in w.per_cell.iter().chain([&w.merged]) {
        let t = Instant::now();
        let out = sta(&script, &[("JLEAK_LIBS", lib.to_str().unwrap())]);
        let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
        let warnings = warning_lines(&stdout);
        eprintln!(
            "sta read_liberty {}: rc {:?}, {} warning/error lines, {:.2} s",
            lib.file_name().unwrap().to_string_lossy(),
            out.status.code(),
            warnings.len(),
            t.elapsed().as_secs_f64()
        );
        let ok_line = format!("read_liberty: {}: ok", lib.display());
        if !out.status.success()
            || !warnings.is_empty()
            || !stdout.contains(&ok_line)
            || !stderr.trim().is_empty()
        {
            failures.push(format!("{}\n{}", lib.display(), show(&out)));
        }
    }
    assert!(
        failures.is_empty(),
        "sta read_liberty is not clean on {} file(s):\n{}",
        failures.len(),
        failures.join("\n")
    );
}

// ---------------------------------------------------------------------------------------------
// 2. report_power leakage against hand sums

/// One instance of `sta/seq_design.v`: its cell and, per cell pin, the net it is connected to.
#[derive(Debug)]
struct Instance {
    cell: String,
    name: String,
    pins: Vec<(String, String)>,
}

/// The instances of a flat structural Verilog module written as `CELL inst (.PIN(net), ...);`.
fn parse_instances(verilog: &str) -> Vec<Instance> {
    let text: String = verilog
        .lines()
        .map(|l| l.split("//").next().unwrap())
        .collect::<Vec<_>>()
        .join("\n");
    let body = &text
        [text.find(");").expect("module header") + 2..text.find("endmodule").expect("endmodule")];
    let mut instances = Vec::new();
    for stmt in body.split(';') {
        let Some(open) = stmt.find('(') else { continue };
        if !stmt.contains(".") {
            continue;
        }
        let head: Vec<&str> = stmt[..open].split_whitespace().collect();
        assert_eq!(head.len(), 2, "unexpected statement in the design: {stmt}");
        let mut pins = Vec::new();
        for conn in stmt[open + 1..].split('.').skip(1) {
            let (pin, rest) = conn
                .split_once('(')
                .unwrap_or_else(|| panic!("bad connection .{conn}"));
            let net = rest.split(')').next().unwrap().trim();
            pins.push((pin.trim().to_string(), net.to_string()));
        }
        instances.push(Instance {
            cell: head[0].to_string(),
            name: head[1].to_string(),
            pins,
        });
    }
    instances
}

/// The `when` of a leakage group as pin literals: a conjunction of pins and negated pins.
fn literals(when: &str) -> Vec<(String, bool)> {
    let lit = |e: &Expr| match e {
        Expr::Var(p) => (p.clone(), true),
        Expr::Not(inner) => match inner.as_ref() {
            Expr::Var(p) => (p.clone(), false),
            other => panic!("when '{when}': not a literal: {other:?}"),
        },
        other => panic!("when '{when}': not a literal: {other:?}"),
    };
    match Expr::parse(when).unwrap_or_else(|e| panic!("{e}")) {
        Expr::And(items) => items.iter().map(lit).collect(),
        other => vec![lit(&other)],
    }
}

/// The leakage groups `report_power` sums for a cell: those related to a primary_power pg_pin.
/// Every group must name its pg pin (a group without one forms its own bucket: notes, rule 1).
fn power_groups(cell: &Cell) -> Vec<(String, f64)> {
    let primary_power: Vec<&str> = cell
        .pg_pins
        .iter()
        .filter(|p| p.pg_type.as_deref() == Some("primary_power"))
        .map(|p| p.name.as_str())
        .collect();
    assert_eq!(
        primary_power.len(),
        1,
        "{}: expected one primary_power pg_pin",
        cell.name
    );
    cell.leakage_power
        .iter()
        .filter_map(|lp| {
            let pg = lp
                .related_pg_pin
                .as_deref()
                .unwrap_or_else(|| panic!("{}: leakage_power without related_pg_pin", cell.name));
            if !primary_power.contains(&pg) {
                return None;
            }
            let when = lp
                .when
                .clone()
                .unwrap_or_else(|| panic!("{}: unconditional leakage_power on {pg}", cell.name));
            Some((when, lp.value))
        })
        .collect()
}

/// An assignment: a value for every net of the design (ports and instance outputs alike), chosen
/// so that instance i sits in state `pick(i)` of its leakage list, or the next state (cyclically)
/// that agrees with the nets already fixed by earlier instances (the scan chain shares a net).
fn choose_states(
    lib: &Library,
    instances: &[Instance],
    pick: &dyn Fn(usize, usize) -> usize,
) -> BTreeMap<String, bool> {
    let mut nets: BTreeMap<String, bool> = BTreeMap::new();
    for (i, inst) in instances.iter().enumerate() {
        let cell = lib
            .cell(&inst.cell)
            .unwrap_or_else(|| panic!("{} not in the library", inst.cell));
        let groups = power_groups(cell);
        assert!(!groups.is_empty(), "{}: no leakage states", cell.name);
        let start = pick(i, groups.len()) % groups.len();
        let net_of = |pin: &str| -> &str {
            &inst
                .pins
                .iter()
                .find(|(p, _)| p == pin)
                .unwrap_or_else(|| panic!("{}: when names unconnected pin {pin}", inst.name))
                .1
        };
        let chosen = (0..groups.len())
            .map(|k| (start + k) % groups.len())
            .find_map(|k| {
                let lits = literals(&groups[k].0);
                lits.iter()
                    .all(|(p, v)| nets.get(net_of(p)).is_none_or(|x| x == v))
                    .then_some(lits)
            });
        let lits = chosen.unwrap_or_else(|| {
            panic!(
                "{}: no state agrees with the nets fixed so far {nets:?}",
                inst.name
            )
        });
        for (p, v) in lits {
            nets.insert(net_of(&p).to_string(), v);
        }
    }
    nets
}

/// Expected leakage in W per instance: the value of the one `when` true under the nets.
fn expected_leakage(
    lib: &Library,
    instances: &[Instance],
    nets: &BTreeMap<String, bool>,
) -> BTreeMap<String, (f64, String)> {
    let watts = lib
        .header
        .leakage_power_unit
        .as_ref()
        .expect("leakage_power_unit")
        .watts;
    let mut out = BTreeMap::new();
    for inst in instances {
        let cell = lib.cell(&inst.cell).unwrap();
        let value_of = |pin: &str| -> Option<bool> {
            inst.pins
                .iter()
                .find(|(p, _)| p == pin)
                .and_then(|(_, n)| nets.get(n))
                .copied()
        };
        let mut hits = Vec::new();
        for (when, value) in power_groups(cell) {
            let e = Expr::parse(&when).unwrap();
            match e.eval(&value_of) {
                Some(true) => hits.push((when, value)),
                Some(false) => {}
                None => panic!(
                    "{}: when '{when}' is not decided by the forced pins",
                    inst.name
                ),
            }
        }
        assert_eq!(
            hits.len(),
            1,
            "{} ({}): expected exactly one true when, got {hits:?}",
            inst.name,
            cell.name
        );
        let (when, value) = hits.pop().unwrap();
        out.insert(inst.name.clone(), (value * watts, when));
    }
    out
}

/// The Tcl include for sta/power.tcl: `case(<port>)` for input ports, `case(<inst>/<pin>)` for
/// instance outputs.
fn cases_tcl(lib: &Library, instances: &[Instance], nets: &BTreeMap<String, bool>) -> String {
    let outputs: BTreeMap<&str, String> = instances
        .iter()
        .flat_map(|inst| {
            let cell = lib.cell(&inst.cell).unwrap();
            inst.pins
                .iter()
                .filter(move |(p, _)| {
                    cell.pin(p).and_then(|p| p.direction) == Some(Direction::Output)
                })
                .map(move |(p, n)| (n.as_str(), format!("{}/{}", inst.name, p)))
        })
        .collect();
    let mut tcl = String::new();
    for inst in instances {
        for (_, net) in &inst.pins {
            let v = *nets
                .get(net)
                .unwrap_or_else(|| panic!("net {net} of {} is not in any when", inst.name));
            let key = outputs
                .get(net.as_str())
                .cloned()
                .unwrap_or_else(|| net.clone());
            let line = format!("set case({key}) {}\n", v as u8);
            if !tcl.contains(&line) {
                tcl.push_str(&line);
            }
        }
    }
    tcl
}

fn between<'a>(text: &'a str, begin: &str, end: &str) -> &'a str {
    let b = text
        .find(begin)
        .unwrap_or_else(|| panic!("no {begin} in sta output:\n{text}"))
        + begin.len();
    let e = text[b..]
        .find(end)
        .unwrap_or_else(|| panic!("no {end} in sta output:\n{text}"))
        + b;
    &text[b..e]
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= REL_TOL * a.abs().max(b.abs())
}

#[test]
fn sta_leakage_equals_the_sum_of_forced_states() {
    let w = write_libraries();
    let lib = read_liberty(&w.merged).unwrap_or_else(|e| panic!("{e:#}"));
    let design = std::fs::read_to_string(manifest().join("sta/seq_design.v")).unwrap();
    let instances = parse_instances(&design);
    for c in CELLS {
        assert!(
            instances.iter().any(|i| i.cell == format!("{c}{SUFFIX}")),
            "the design has no {c}"
        );
    }
    assert_eq!(
        instances
            .iter()
            .filter(|i| i.cell == format!("SDFHx2{SUFFIX}"))
            .count(),
        2,
        "scan chain of two SDFHx2"
    );

    // (label, state index for instance i with n states)
    let lcg = |seed: u64| {
        move |i: usize, n: usize| -> usize {
            let mut x = seed
                .wrapping_add(i as u64)
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            x ^= x >> 29;
            (x % n as u64) as usize
        }
    };
    type Pick = Box<dyn Fn(usize, usize) -> usize>;
    let assignments: Vec<(&str, Pick)> = vec![
        ("first state", Box::new(|_, _| 0)),
        ("last state", Box::new(|_, n| n - 1)),
        ("middle state", Box::new(|i, n| (n / 2 + i) % n)),
        ("pseudo-random 1", Box::new(lcg(1))),
        ("pseudo-random 2", Box::new(lcg(77))),
    ];

    let tmp = tempfile::tempdir().unwrap();
    let script = manifest().join("sta/power.tcl");
    let mut failures = Vec::new();
    let mut read_warnings = None;
    for (a, (label, pick)) in assignments.iter().enumerate() {
        let nets = choose_states(&lib, &instances, pick.as_ref());
        let expected = expected_leakage(&lib, &instances, &nets);
        let cases = tmp.path().join(format!("cases{a}.tcl"));
        std::fs::write(&cases, cases_tcl(&lib, &instances, &nets)).unwrap();
        let t = Instant::now();
        let out = sta(
            &script,
            &[
                ("JLEAK_LIB", w.merged.to_str().unwrap()),
                ("JLEAK_CASES", cases.to_str().unwrap()),
            ],
        );
        let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
        assert!(
            out.status.success(),
            "sta power.tcl ({label}) failed\n{}",
            show(&out)
        );
        read_warnings = Some(
            stdout
                .lines()
                .filter(|l| l.starts_with("Warning") || l.starts_with("Error"))
                .map(String::from)
                .collect::<Vec<_>>(),
        );

        let before = failures.len();
        let inst_json: serde_json::Value = serde_json::from_str(between(
            &stdout,
            "JSON_INSTANCES_BEGIN",
            "JSON_INSTANCES_END",
        ))
        .unwrap_or_else(|e| panic!("instance JSON: {e}\n{stdout}"));
        let total_json: serde_json::Value =
            serde_json::from_str(between(&stdout, "JSON_TOTAL_BEGIN", "JSON_TOTAL_END"))
                .unwrap_or_else(|e| panic!("total JSON: {e}\n{stdout}"));
        let reported: BTreeMap<String, f64> = inst_json
            .as_array()
            .expect("instance list")
            .iter()
            .map(|o| {
                (
                    o["name"].as_str().unwrap().to_string(),
                    o["leakage"].as_f64().unwrap(),
                )
            })
            .collect();
        let total = total_json["Total"]["leakage"]
            .as_f64()
            .expect("Total leakage");

        eprintln!(
            "assignment {a} ({label}), sta {:.2} s:",
            t.elapsed().as_secs_f64()
        );
        let mut sum = 0.0;
        for (name, (want, when)) in &expected {
            sum += want;
            let got = reported.get(name).copied();
            eprintln!("  {name:7} {when:40} expected {want:.9e} W, sta {got:?}");
            match got {
                Some(g) if close(g, *want) => {}
                _ => failures.push(format!(
                    "{label}: {name} in state {when}: expected {want:.9e} W, sta reports {got:?}"
                )),
            }
        }
        if reported.len() != expected.len() {
            failures.push(format!(
                "{label}: sta reports instances {:?}, expected {:?}",
                reported.keys(),
                expected.keys()
            ));
        }
        eprintln!("  total expected {sum:.9e} W, sta {total:.9e} W");
        if !close(total, sum) {
            failures.push(format!(
                "{label}: total leakage expected {sum:.9e} W, sta reports {total:.9e} W"
            ));
        }
        if failures.len() > before {
            failures.push(format!("sta output for {label}:\n{stdout}"));
        }
    }
    let read_warnings = read_warnings.unwrap();
    if !read_warnings.is_empty() {
        failures.push(format!(
            "sta warnings reading {}:\n{}",
            w.merged.display(),
            read_warnings.join("\n")
        ));
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// ---------------------------------------------------------------------------------------------
// 3. Yosys dfflibmap

/// The kit's combinational Liberty of `kind` (INVBUF, SIMPLE) for the flavour and corner, read
/// in place: `.lib.gz` or `.lib`, the newest date when there are several.
fn kit_lib(kind: &str) -> PathBuf {
    let flow = std::env::var_os("FLOW_HOME").expect("FLOW_HOME must point at the ORFS flow folder");
    let dir = PathBuf::from(flow).join("platforms/asap7/lib/NLDM");
    let prefix = format!("asap7sc7p5t_{kind}_RVT_{CORNER}_");
    let mut found: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| {
            let n = p.file_name().unwrap().to_string_lossy();
            n.starts_with(&prefix) && (n.ends_with(".lib") || n.ends_with(".lib.gz"))
        })
        .collect();
    found.sort();
    found
        .pop()
        .unwrap_or_else(|| panic!("no {prefix}*.lib[.gz] in {}", dir.display()))
}

#[test]
fn yosys_maps_flops_and_latches_onto_written_cells() {
    let w = write_libraries();
    let tmp = tempfile::tempdir().unwrap();
    let netlist = tmp.path().join("counter_mapped.v");
    let log = tmp.path().join("yosys.log");
    let template = std::fs::read_to_string(manifest().join("yosys/map.ys")).unwrap();
    // Comment lines name the placeholders; only the commands are substituted.
    let commands: String = template
        .lines()
        .filter(|l| !l.trim_start().starts_with('#'))
        .map(|l| format!("{l}\n"))
        .collect();
    let script_text = commands
        .replace(
            "@COUNTER_V@",
            manifest().join("yosys/counter.v").to_str().unwrap(),
        )
        .replace("@JLEAK_LIB@", w.merged.to_str().unwrap())
        .replace("@KIT_INVBUF@", kit_lib("INVBUF").to_str().unwrap())
        .replace("@KIT_SIMPLE@", kit_lib("SIMPLE").to_str().unwrap())
        .replace("@JLEAK_OUT@", netlist.to_str().unwrap());
    assert!(
        !script_text.contains('@'),
        "unsubstituted placeholder in\n{script_text}"
    );
    let script = tmp.path().join("map.ys");
    std::fs::write(&script, &script_text).unwrap();

    let t = Instant::now();
    let out = Command::new("yosys")
        .arg("-l")
        .arg(&log)
        .arg("-s")
        .arg(&script)
        .current_dir(tmp.path())
        .output()
        .expect("running yosys (is it on PATH?)");
    let log_text = std::fs::read_to_string(&log).unwrap_or_default();
    eprintln!(
        "yosys: rc {:?}, {:.2} s",
        out.status.code(),
        t.elapsed().as_secs_f64()
    );
    let fail = |msg: &str| -> ! { panic!("{msg}\n--- yosys log ---\n{log_text}\n{}", show(&out)) };
    if !out.status.success() {
        fail("yosys failed");
    }
    if log_text.contains("ERROR") {
        fail("yosys printed ERROR");
    }
    // The only expected warnings are the two intended latches of counter.v.
    let unexpected: Vec<&str> = log_text
        .lines()
        .filter(|l| l.starts_with("Warning:") && !l.contains("Latch inferred for signal"))
        .collect();
    if !unexpected.is_empty() {
        fail(&format!("unexpected yosys warnings: {unexpected:#?}"));
    }

    let mapped = std::fs::read_to_string(&netlist)
        .unwrap_or_else(|e| fail(&format!("{}: {e}", netlist.display())));
    let count = |cell: &str| {
        mapped
            .lines()
            .filter(|l| l.trim_start().starts_with(&format!("{cell} ")))
            .count()
    };
    let mut counts = BTreeMap::new();
    for c in ["DFFHQNx1", "DFFLQNx1", "DFFASRHQNx1", "DHLx1", "DLLx2"] {
        counts.insert(c, count(&format!("{c}{SUFFIX}")));
    }
    eprintln!("mapped sequential cells: {counts:?}");
    // counter.v: 4 async-reset flops, 1 posedge, 1 negedge, 4 high latches, 1 low latch.
    let want = BTreeMap::from([
        ("DFFASRHQNx1", 4),
        ("DFFHQNx1", 1),
        ("DFFLQNx1", 1),
        ("DHLx1", 4),
        ("DLLx2", 1),
    ]);
    if counts != want {
        fail(&format!(
            "mapped cells {counts:?}, expected {want:?}\n--- netlist ---\n{mapped}"
        ));
    }
    // Nothing generic left: every $_DFF_/$_DLATCH_/$_NOT_ etc. is mapped.
    if mapped.contains("\\$_") || mapped.contains("$_") {
        fail(&format!("generic cells left in the netlist:\n{mapped}"));
    }
    for line in log_text
        .lines()
        .filter(|l| l.contains("is a direct match for cell type"))
    {
        eprintln!("  {}", line.trim());
    }
}
