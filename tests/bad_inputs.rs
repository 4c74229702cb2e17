//! Bad inputs and faults: each gives an error that names the file, line and what was expected
//! (or the cell, corner and deck), and leaves no Liberty behind. Kit files are mutated at test
//! time in a copy of the kit's layout in a temporary folder (symbolic links to the real kit,
//! the mutated file written in place of its link); stand-ins for ngspice are in tests/cases/.
//! Every run has its own cold cache.

use std::path::{Path, PathBuf};
use std::process::Command;

const CDL_R: &str = "asap7sc7p5t_28_R.cdl";
const LIB_R_TT: &str = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
const LIB_R_SS: &str = "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib";
const CELL: &str = "DHLx1_ASAP7_75t_R";

/// A copy of the kit's layout: `$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7/lib/NLDM`,
/// every file a link to the real one until [`FakeKit::mutate`] replaces it.
struct FakeKit {
    dir: tempfile::TempDir,
}

fn link_all(from: &Path, to: &Path, except: &str) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let p = e.unwrap().path();
        let name = p.file_name().unwrap();
        if name != except {
            std::os::unix::fs::symlink(&p, to.join(name)).unwrap();
        }
    }
}

impl FakeKit {
    fn new() -> FakeKit {
        let dir = tempfile::tempdir().unwrap();
        let pdk = PathBuf::from(std::env::var_os("PDK_ROOT").expect("$PDK_ROOT")).join("asap7");
        let nldm = PathBuf::from(std::env::var_os("FLOW_HOME").expect("$FLOW_HOME")).join("platforms/asap7/lib/NLDM");
        link_all(&pdk, &dir.path().join("pdk/asap7"), "netlist");
        link_all(&pdk.join("netlist"), &dir.path().join("pdk/asap7/netlist"), "");
        link_all(&nldm, &dir.path().join("flow/platforms/asap7/lib/NLDM"), "");
        FakeKit { dir }
    }

    fn file(&self, name: &str) -> PathBuf {
        let lib = self.dir.path().join("flow/platforms/asap7/lib/NLDM").join(name);
        if lib.exists() {
            lib
        } else {
            self.dir.path().join("pdk/asap7/netlist").join(name)
        }
    }

    /// Replaces a kit file by `change` of its text.
    fn mutate(&self, name: &str, change: impl FnOnce(&str) -> String) -> PathBuf {
        let path = self.file(name);
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        std::fs::write(&path, change(&text)).unwrap();
        path
    }

    fn out(&self) -> PathBuf {
        self.dir.path().join("out")
    }

    /// `jleak liberty` of DHLx1 R at SS 150 C on this kit with a cold cache, plus `args`.
    fn jleak(&self, args: &[&str]) -> Command {
        let mut c = Command::new(env!("CARGO_BIN_EXE_jleak"));
        c.args(["liberty", "--cell", "DHLx1", "--flavour", "R", "--corner", "SS", "--temp", "150"])
            .args(args)
            .arg("--out")
            .arg(self.out())
            .env("PDK_ROOT", self.dir.path().join("pdk"))
            .env("FLOW_HOME", self.dir.path().join("flow"))
            .env("JLEAK_CACHE", self.dir.path().join("cache"))
            .env("RAYON_NUM_THREADS", "2");
        c
    }

    /// Runs `c`, which must fail; returns its error output after checking that no Liberty
    /// file was left under the output folder.
    fn fails(&self, mut c: Command) -> String {
        let out = c.output().unwrap();
        let err = String::from_utf8_lossy(&out.stderr).into_owned();
        assert!(!out.status.success(), "jleak succeeded: {err}");
        assert!(!err.contains("panicked"), "jleak panicked: {err}");
        let mut todo = vec![self.out()];
        while let Some(d) = todo.pop() {
            for e in std::fs::read_dir(&d).into_iter().flatten() {
                let p = e.unwrap().path();
                assert!(p.extension().is_none_or(|x| x != "lib"), "{} left behind: {err}", p.display());
                if p.is_dir() {
                    todo.push(p);
                }
            }
        }
        println!("---\n{}", err.trim_end());
        err
    }
}

fn has(err: &str, parts: &[&str]) {
    for p in parts {
        assert!(err.contains(p), "expected '{p}' in: {err}");
    }
}

/// 1-based line of the first line of `text` that starts (after blanks) with `start`.
fn line_of(text: &str, start: &str) -> usize {
    1 + text.lines().position(|l| l.trim_start().starts_with(start)).unwrap_or_else(|| panic!("no line {start}"))
}

fn kit_text(kit: &FakeKit, name: &str) -> String {
    std::fs::read_to_string(kit.file(name)).unwrap()
}

#[test]
fn truncated_cdl_names_the_unterminated_subckt() {
    let kit = FakeKit::new();
    let text = kit_text(&kit, CDL_R);
    let line = line_of(&text, &format!(".SUBCKT {CELL}"));
    // cut at the end of a line inside the subckt
    kit.mutate(CDL_R, |t| {
        let inside = t.find(&format!(".SUBCKT {CELL}")).unwrap() + 200;
        t[..inside + t[inside..].find('\n').unwrap() + 1].to_string()
    });
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[CDL_R, &format!("line {line}: .SUBCKT {CELL} without .ENDS")]);
}

#[test]
fn malformed_cdl_line_is_quoted() {
    let kit = FakeKit::new();
    let text = kit_text(&kit, CDL_R);
    let line = line_of(&text, &format!(".SUBCKT {CELL}")) + 1;
    // a device line with its nodes cut off
    kit.mutate(CDL_R, |t| {
        let at = t.find(&format!(".SUBCKT {CELL}")).unwrap();
        format!("{}{}", &t[..at], t[at..].replacen("MM5 pd1 D VSS VSS nmos_rvt w=81.0n l=20n nfin=3", "MM5 pd1 D nmos_rvt", 1))
    });
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[CDL_R, &format!("line {line}: expected a bulk node"), "MM5 pd1 D nmos_rvt"]);
}

#[test]
fn cell_missing_from_the_netlist_is_named() {
    let kit = FakeKit::new();
    kit.mutate(CDL_R, |t| t.replace(&format!(".SUBCKT {CELL} "), ".SUBCKT SOMETHING_ELSE "));
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[CDL_R, &format!("no subckt {CELL}")]);
}

#[test]
fn cell_missing_from_the_liberty_is_named() {
    let kit = FakeKit::new();
    kit.mutate(LIB_R_TT, |t| t.replace(&format!("cell ({CELL})"), "cell (SOMETHING_ELSE)"));
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[&format!("cell {CELL} is missing from kit Liberty"), LIB_R_TT]);
}

#[test]
fn pin_mismatch_between_netlist_and_liberty_is_named() {
    let kit = FakeKit::new();
    let text = kit_text(&kit, CDL_R);
    let line = line_of(&text, &format!(".SUBCKT {CELL}"));
    kit.mutate(CDL_R, |t| t.replace(&format!(".SUBCKT {CELL} CLK D Q VDD VSS"), &format!(".SUBCKT {CELL} CLK DATA Q VDD VSS")));
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[&format!("{CDL_R} line {line}"), LIB_R_TT, "D only in Liberty", "DATA only in CDL"]);
}

#[test]
fn truncated_liberty_names_file_and_line() {
    let kit = FakeKit::new();
    let text = kit_text(&kit, LIB_R_TT);
    let inside = text.find(&format!("cell ({CELL})")).unwrap() + 500;
    let cut = inside + text[inside..].find('\n').unwrap() + 1;
    let lines = text[..cut].lines().count();
    kit.mutate(LIB_R_TT, |t| t[..cut].to_string());
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[LIB_R_TT, "expected"]);
    // the line is in the file (its end, or a group left open)
    let at: usize = err.split(&format!("{LIB_R_TT}:")).nth(1).unwrap().split(':').next().unwrap().parse().unwrap();
    assert!(at >= 1 && at <= lines + 1, "line {at} of {lines}: {err}");
}

#[test]
fn malformed_liberty_names_file_line_and_expectation() {
    let kit = FakeKit::new();
    let text = kit_text(&kit, LIB_R_SS);
    let line = line_of(&text, &format!("cell ({CELL})"));
    // the cell group's brace turned into a stray character
    kit.mutate(LIB_R_SS, |t| t.replacen(&format!("cell ({CELL}) {{"), &format!("cell ({CELL}) %"), 1));
    let err = kit.fails(kit.jleak(&[]));
    has(&err, &[&format!("{LIB_R_SS}:{line}:"), "expected"]);
}

#[test]
fn unknown_corner_and_flavour_are_named() {
    let kit = FakeKit::new();
    let mut c = kit.jleak(&[]);
    c.args(["--corner", "XX"]);
    has(&kit.fails(c), &["unknown corner 'XX': expected SS, TT or FF"]);
    let mut c = kit.jleak(&[]);
    c.args(["--flavour", "Q"]);
    has(&kit.fails(c), &["unknown flavour 'Q': expected R, L or SL"]);
    let mut c = kit.jleak(&[]);
    c.args(["--cell", "DFFX9"]);
    has(&kit.fails(c), &["unknown cell 'DFFX9'"]);
}

#[test]
fn missing_kit_variables_are_named() {
    let kit = FakeKit::new();
    let mut c = kit.jleak(&[]);
    c.env_remove("PDK_ROOT");
    has(&kit.fails(c), &["$PDK_ROOT is not set"]);
    let mut c = kit.jleak(&[]);
    c.env_remove("FLOW_HOME");
    has(&kit.fails(c), &["$FLOW_HOME is not set"]);
    // variables that point at a kit that is not there (the made-up name `nokit`)
    let mut c = kit.jleak(&[]);
    c.env("FLOW_HOME", kit.dir.path().join("nokit"));
    has(&kit.fails(c), &["$FLOW_HOME/platforms/asap7/lib/NLDM", "nokit", "does not exist"]);
    let mut c = kit.jleak(&[]);
    c.env("PDK_ROOT", kit.dir.path().join("nokit"));
    has(&kit.fails(c), &["$PDK_ROOT/asap7", "nokit", "does not exist"]);
}

/// `$PATH` without the folder that holds ngspice, with `extra` in front.
fn path_without_ngspice(extra: Option<&Path>) -> std::ffi::OsString {
    let path = std::env::var_os("PATH").unwrap();
    let dirs = std::env::split_paths(&path).filter(|d| !d.join("ngspice").is_file());
    std::env::join_paths(extra.map(Path::to_path_buf).into_iter().chain(dirs)).unwrap()
}

fn real_ngspice() -> PathBuf {
    let path = std::env::var_os("PATH").unwrap();
    std::env::split_paths(&path).map(|d| d.join("ngspice")).find(|p| p.is_file()).expect("ngspice on $PATH")
}

/// A folder holding the stand-in `tests/cases/<name>` as `ngspice`.
fn stand_in(kit: &FakeKit, name: &str) -> PathBuf {
    let dir = kit.dir.path().join("bin");
    std::fs::create_dir_all(&dir).unwrap();
    std::os::unix::fs::symlink(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name), dir.join("ngspice")).unwrap();
    dir
}

#[test]
fn ngspice_missing_is_named() {
    let kit = FakeKit::new();
    let mut c = kit.jleak(&[]);
    c.env("PATH", path_without_ngspice(None));
    let err = kit.fails(c);
    has(&err, &["ngspice not found on $PATH", "install ngspice"]);
    assert_eq!(err.trim().lines().count(), 1, "one message, before any work: {err}");
}

#[test]
fn ngspice_failing_names_cell_corner_and_deck() {
    let kit = FakeKit::new();
    let mut c = kit.jleak(&[]);
    c.env("PATH", path_without_ngspice(Some(&stand_in(&kit, "ngspice-fails"))));
    let err = kit.fails(c);
    has(&err, &[CELL, "SS 0.63 V 150 C", "decks/cell_tran.sp", "simulated failure"]);
}

#[test]
fn unsettled_state_is_an_error_not_a_value() {
    let kit = FakeKit::new();
    let mut c = kit.jleak(&[]);
    c.env("PATH", path_without_ngspice(Some(&stand_in(&kit, "ngspice-unsettled")))).env("JLEAK_REAL_NGSPICE", real_ngspice());
    let err = kit.fails(c);
    has(&err, &[CELL, "SS 0.63 V 150 C", "no operating point", "no convergence", "VDD current still moving"]);
}
