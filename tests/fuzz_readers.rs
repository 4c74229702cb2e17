//! The CDL, extracted-netlist and Liberty readers, and what is built on what they return (cell
//! catalogue entry, reachable states, the Liberty writer, whose output must read back), never
//! panic: a property test over kit files mutated
//! with a seeded generator (truncations, byte flips, deleted/duplicated/swapped lines, random
//! and syntax bytes). Inputs are excerpts of the kit files (the Liberty header with one product
//! cell, one extracted cell) and the whole R CDL, so thousands run in seconds.
//!
//! `JLEAK_FUZZ_CASES` sets the number of inputs (default 3000; `make fuzz` runs more) and
//! `JLEAK_FUZZ_SEED` the seed. An input that panics is written to the test's temporary folder
//! and named in the failure.

use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::PathBuf;
use std::time::{Duration, Instant};

use jleak::cell::catalogue::{cell_info, CELLS};
use jleak::cell::states::Behaviour;
use jleak::kit::{Corner, Flavour, Kit};
use jleak::liberty::writer::{cell_group, library_group, PinCapacitance, StateValue};
use jleak::liberty::{parse_group_tree, parse_liberty, write_group, Expr, Library};
use jleak::netlist::{flatten_extracted, parse_cdl, parse_extracted, Netlist};

/// SplitMix64: a small, seeded, reproducible generator.
struct Rng(u64);

impl Rng {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in `0..n` (`n` > 0).
    fn below(&mut self, n: usize) -> usize {
        (self.next() % n as u64) as usize
    }
}

/// Bytes and tokens that matter to the readers' syntax.
const SYNTAX: &[&[u8]] = &[
    b"{", b"}", b"(", b")", b"\"", b";", b":", b",", b"\\\n", b"\n", b"+", b"*", b"!", b"'", b"=", b" ", b"/*", b"*/",
    b"//", b"\n+ ", b".SUBCKT ", b".ENDS", b".END", b"nfin=", b"l=", b"1e999", b"-", b"nan", b"0", b"\xff", b"\xc3",
    b"cell (", b"pin (", b"ff (", b"function : \"", b"when : \"", b"value : ", b"(((((((((", b")))))))",
];

fn lines(data: &[u8]) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    let mut start = 0;
    for (i, b) in data.iter().enumerate() {
        if *b == b'\n' {
            out.push((start, i + 1));
            start = i + 1;
        }
    }
    if start < data.len() {
        out.push((start, data.len()));
    }
    out
}

/// One to four random mutations of `data`.
fn mutate(rng: &mut Rng, mut data: Vec<u8>) -> Vec<u8> {
    for _ in 0..1 + rng.below(4) {
        if data.is_empty() {
            data.extend_from_slice(SYNTAX[rng.below(SYNTAX.len())]);
            continue;
        }
        let at = rng.below(data.len());
        match rng.below(8) {
            0 => data.truncate(at),
            1 => data[at] = rng.next() as u8,
            2 => {
                let tok = SYNTAX[rng.below(SYNTAX.len())];
                data.splice(at..at, tok.iter().copied());
            }
            3 => {
                let n = 1 + rng.below(16);
                let bytes: Vec<u8> = (0..n).map(|_| rng.next() as u8).collect();
                data.splice(at..at, bytes);
            }
            4 => {
                let end = (at + 1 + rng.below(200)).min(data.len());
                data.drain(at..end);
            }
            k => {
                let ls = lines(&data);
                let (a, b) = ls[rng.below(ls.len())];
                match k {
                    5 => {
                        data.drain(a..b);
                    }
                    6 => {
                        let copy = data[a..b].to_vec();
                        data.splice(a..a, copy);
                    }
                    _ => {
                        let (c, d) = ls[rng.below(ls.len())];
                        if (c, d) != (a, b) {
                            let (first, second) = if a < c { ((a, b), (c, d)) } else { ((c, d), (a, b)) };
                            let (x, y) = (data[first.0..first.1].to_vec(), data[second.0..second.1].to_vec());
                            data.splice(second.0..second.1, x);
                            data.splice(first.0..first.1, y);
                        }
                    }
                }
            }
        }
    }
    data
}

/// The kit texts the inputs are made from.
struct Sources {
    cdl: String,
    cdl_netlist: Netlist,
    /// The whole TT Liberty, parsed.
    lib: Library,
    /// Liberty header (everything before the first cell) and the closing brace.
    lib_header: String,
    /// Each product cell's Liberty group text, by base name.
    lib_cells: Vec<(String, String)>,
    /// One extracted cell's subckt text.
    extracted: String,
}

fn section<'a>(text: &'a str, start: &str, end: &str) -> &'a str {
    let a = text.find(start).unwrap_or_else(|| panic!("no {start}"));
    let b = a + text[a..].find(end).unwrap() + end.len();
    &text[a..b]
}

impl Sources {
    fn read() -> Sources {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        let cdl = std::fs::read_to_string(kit.cdl(Flavour::R).unwrap()).unwrap();
        let lib = std::fs::read_to_string(kit.seq_liberty(Flavour::R, Corner::TT).unwrap()).unwrap();
        let sp = std::fs::read_to_string(kit.extracted(Flavour::R).unwrap()).unwrap();
        let first_cell = lib.find("\n  cell (").unwrap() + 1;
        let lib_cells = CELLS
            .iter()
            .map(|b| (b.to_string(), section(&lib, &format!("  cell ({b}_ASAP7_75t_R)"), "\n  }\n").to_string()))
            .collect();
        Sources {
            cdl_netlist: parse_cdl(&cdl, "kit.cdl").unwrap(),
            lib: parse_liberty(&lib, "kit.lib").unwrap(),
            cdl,
            lib_header: lib[..first_cell].to_string(),
            lib_cells,
            extracted: section(&sp, ".subckt DHLx1_ASAP7_75t_R", ".ends").to_string(),
        }
    }
}

/// How many inputs each reader saw, for the count printed at the end.
#[derive(Default, Debug)]
struct Tally {
    cdl: usize,
    liberty: usize,
    liberty_parsed: usize,
    states_built: usize,
    /// Damaged Liberty trees the writer built a library from, written and read back.
    rewritten: usize,
    /// Damaged CDL that parsed and gave a catalogue entry.
    cdl_cells: usize,
    extracted: usize,
    expr: usize,
}

/// One mutated input of kind `kind` (0 CDL, 1 extracted, 2 Liberty, 3 expression), with the
/// base name of the Liberty cell it holds.
fn input(src: &Sources, kind: usize, rng: &mut Rng) -> (Vec<u8>, &'static str) {
    let text = match kind {
        0 => src.cdl.clone(),
        1 => src.extracted.clone(),
        2 => {
            let k = rng.below(src.lib_cells.len());
            return (mutate(rng, format!("{}{}}}\n", src.lib_header, src.lib_cells[k].1).into_bytes()), CELLS[k]);
        }
        _ => ["(CLK * !D) + (!CLK * D)", "!(SE * SI) ^ IQN", "(RESETN & SETN) | !CLK'", "IQ"][rng.below(4)].to_string(),
    };
    (mutate(rng, text.into_bytes()), "")
}

/// The writer on a (damaged) kit tree: the library header and every cell group with made-up
/// numbers; what it writes must read back.
fn rewrite(tree: &jleak::liberty::Group, tally: &mut Tally) {
    let Ok(mut lib) = library_group(tree, "fuzz", 0.7, 25.0, "fuzz") else { return };
    for cell in tree.groups_of("cell") {
        let caps: Vec<PinCapacitance> = cell
            .groups_of("pin")
            .filter_map(|p| p.names.first())
            .map(|pin| PinCapacitance { pin: pin.clone(), rise: 1.0, fall: 2.0 })
            .collect();
        let states = [StateValue { when: "!A".into(), value: 1.5 }];
        if let Ok(g) = cell_group(cell, "VDD", &states, &caps) {
            lib.groups.push(g);
        }
    }
    let written = write_group(&lib);
    if let Err(e) = parse_group_tree(&written, "rewritten.lib") {
        panic!("the writer wrote Liberty its reader rejects: {e}\n{written}");
    }
    tally.rewritten += 1;
}

/// Feeds an input to its reader and to what is built on the reader's result.
fn feed(src: &Sources, kind: usize, base: &str, data: &[u8], tally: &mut Tally) {
    let text = String::from_utf8_lossy(data);
    match kind {
        0 => {
            if let Ok(cdl) = parse_cdl(&text, "fuzz.cdl") {
                for base in CELLS {
                    if let Ok(info) = cell_info(base, Flavour::R, &cdl, &src.lib) {
                        let _ = info.pin_mismatches();
                        tally.cdl_cells += 1;
                    }
                }
            }
            tally.cdl += 1;
        }
        1 => {
            if let Ok(n) = parse_extracted(&text, "fuzz.sp") {
                let _ = flatten_extracted(&n, "DHLx1_ASAP7_75t_R");
            }
            tally.extracted += 1;
        }
        2 => {
            if let Ok(tree) = parse_group_tree(&text, "fuzz.lib") {
                rewrite(&tree, tally);
            }
            if let Ok(lib) = parse_liberty(&text, "fuzz.lib") {
                tally.liberty_parsed += 1;
                if let Ok(info) = cell_info(base, Flavour::R, &src.cdl_netlist, &lib) {
                    if let Ok(b) = Behaviour::of(&info) {
                        let _ = b.states();
                        tally.states_built += 1;
                    }
                }
            }
            tally.liberty += 1;
        }
        _ => {
            if let Ok(e) = Expr::parse(&text) {
                let _ = e.equivalent(&e);
            }
            tally.expr += 1;
        }
    }
}

#[test]
fn readers_never_panic_on_mutated_kit_files() {
    // a variable that is set must be a number, and it says so in the output
    let env = |k: &str, d: u64| match std::env::var(k) {
        Ok(v) => {
            let n = v.parse().unwrap_or_else(|_| panic!("{k}={v:?} is not a whole number"));
            println!("{k}={n} from the environment (default {d})");
            n
        }
        Err(_) => d,
    };
    let (cases, seed) = (env("JLEAK_FUZZ_CASES", 3000) as usize, env("JLEAK_FUZZ_SEED", 2026));
    assert!(cases > 0, "JLEAK_FUZZ_CASES=0 would feed the readers no input: nothing would be checked");
    let src = Sources::read();
    let mut rng = Rng(seed);
    let mut tally = Tally::default();
    let mut panics: Vec<PathBuf> = Vec::new();
    let (started, mut slowest) = (Instant::now(), (Duration::ZERO, 0));
    for case in 0..cases {
        let kind = rng.below(4);
        let (data, base) = input(&src, kind, &mut Rng(rng.next()));
        let t = Instant::now();
        let res = catch_unwind(AssertUnwindSafe(|| feed(&src, kind, base, &data, &mut tally)));
        slowest = slowest.max((t.elapsed(), case));
        if res.is_err() {
            let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("fuzz-panic-{seed}-{case}.txt"));
            std::fs::write(&path, &data).ok();
            panics.push(path);
        }
    }
    println!(
        "{cases} inputs (seed {seed}) in {:.1} s: {tally:?}; slowest input #{} took {:.0} ms; {} panics",
        started.elapsed().as_secs_f64(),
        slowest.1,
        slowest.0.as_secs_f64() * 1e3,
        panics.len()
    );
    assert!(panics.is_empty(), "readers panicked on {} inputs (case seeds from {seed}): {panics:?}", panics.len());
}
