//! UNMET.md, the one list of what is not met: its rows are well formed and counted the same way
//! by the test and by `.ci/unmet-rows` (which `.ci/run` prints and `make release` uses); a
//! release is refused, naming the rows, while the list holds one, and allowed when it is empty.

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The rows of an UNMET file, parsed here independently of the script: (id, cells).
fn rows(text: &str) -> Vec<(usize, Vec<String>)> {
    text.lines()
        .filter_map(|l| {
            let cells: Vec<String> = l.trim().strip_prefix('|')?.strip_suffix('|')?.split('|').map(|c| c.trim().to_string()).collect();
            let id = cells.first()?.strip_prefix('U')?.parse().ok()?;
            Some((id, cells))
        })
        .collect()
}

fn counted_by_script(file: &str) -> usize {
    let out = Command::new("bash").arg(root().join(".ci/unmet-rows")).arg(root().join(file)).output().unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout).trim().parse().unwrap()
}

fn make(args: &[&str]) -> std::process::Output {
    Command::new("make")
        .env_remove("MAKEFLAGS")
        .env_remove("MAKELEVEL")
        .env_remove("MFLAGS")
        .arg("-s")
        .args(args)
        .current_dir(root())
        .output()
        .expect("running make")
}

#[test]
fn unmet_rows_are_well_formed_and_counted_alike() {
    let text = std::fs::read_to_string(root().join("UNMET.md")).expect("UNMET.md at the repository root");
    let rows = rows(&text);
    for (k, (id, cells)) in rows.iter().enumerate() {
        assert_eq!(*id, k + 1, "ids number the rows U1, U2, ... in order: U{id} at position {}", k + 1);
        assert_eq!(cells.len(), 5, "U{id}: what, bound or goal, now, measured by: {cells:?}");
        assert!(cells.iter().all(|c| !c.is_empty()), "U{id}: an empty cell: {cells:?}");
    }
    assert_eq!(counted_by_script("UNMET.md"), rows.len(), "the script and the test count differently");
    // no machine path: no folder at the top of this machine's file system is named
    let top: Vec<String> = std::fs::read_dir("/").unwrap().flatten().map(|e| format!("/{}/", e.file_name().to_string_lossy())).collect();
    assert!(top.len() > 3, "the file system's top folders: {top:?}");
    for path in &top {
        assert!(!text.contains(path.as_str()), "UNMET.md names a machine path ({path})");
    }
}

#[test]
fn the_row_counter_counts_rows_only() {
    // two rows (one written without spaces), a table header and a line that only mentions an id
    assert_eq!(counted_by_script("tests/cases/unmet/two_rows.md"), 2);
    assert_eq!(rows(&std::fs::read_to_string(root().join("tests/cases/unmet/two_rows.md")).unwrap()).len(), 2);
    assert_eq!(counted_by_script("tests/cases/unmet/none.md"), 0);
}

#[test]
fn release_is_refused_while_a_row_is_open() {
    let out = make(&["release", "UNMET=tests/cases/unmet/two_rows.md"]);
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "make release passed with two rows open:\n{err}");
    for want in ["2 rows not met", "U1: whole product cold", "U2: ICGx1 delay tables"] {
        assert!(err.contains(want), "the refusal must name the rows ({want}):\n{err}");
    }
    let out = make(&["release-check", "UNMET=tests/cases/unmet/none.md"]);
    assert!(out.status.success(), "an empty list must let a release through: {}", String::from_utf8_lossy(&out.stderr));
    assert!(String::from_utf8_lossy(&out.stdout).contains("holds no row"));
    // the project's own list refuses as long as it holds rows
    let open = counted_by_script("UNMET.md");
    let out = make(&["release-check"]);
    assert_eq!(out.status.success(), open == 0, "release-check with {open} rows open: {}", String::from_utf8_lossy(&out.stderr));
}

/// `.ci/run` prints the list and its row count after the test summary, whatever the tests did.
#[test]
fn ci_prints_the_list_after_the_tests() {
    let ci = std::fs::read_to_string(root().join(".ci/run")).unwrap();
    let test = ci.find("make test || status=$?").expect(".ci/run runs the README's test command, keeping its status");
    let print = ci.find("cat UNMET.md").expect(".ci/run prints UNMET.md");
    let count = ci.find("rows not met").expect(".ci/run prints the row count");
    assert!(test < print && print < count, "order in .ci/run: make test, UNMET.md, its row count");
    assert!(ci.trim_end().ends_with("exit \"$status\""), ".ci/run ends with the test status");
}
