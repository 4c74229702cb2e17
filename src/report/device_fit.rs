//! reports/device-fit.md: one row per flavour × type × corner × temperature, both models.

use std::fmt::Write;

use crate::device::fit::{FitResult, DRAIN_TERM_WINDOW, LECTURE_WINDOW};
use crate::stack::proof::{FittedDevice, FIT_TEMPS, HELD_OUT};

fn row(out: &mut String, d: &FittedDevice, temp: f64, f: &FitResult) {
    let p = &f.params;
    let _ = writeln!(
        out,
        "| {} | {} | {} | {} | {:.3e} ± {:.1}% | {:.4} ± {:.4} | {:.4} ± {:.4} | {:.1} ± {:.1} | {:.0} | {:.4} | {:.1} | {} |",
        d.flavour,
        d.mos,
        d.corner,
        temp,
        p.ioff,
        100.0 * f.sigma_ioff_rel,
        p.eta,
        f.sigma_eta,
        p.kgamma,
        f.sigma_kgamma,
        1e3 * p.s,
        1e3 * f.sigma_s,
        1e3 * f.knee,
        f.rms_log10,
        f.worst_pct,
        f.points
    );
}

const HEADER: &str = "| flavour | type | corner | T (C) | Ioff (A, nfin=1) | η (V/V) | kγ (V/V) | S (mV/dec) | DIBL knee Vk (mV) | RMS log10 err | worst % err | points |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";

/// Markdown of the fit report. `sweep_note` says how the data were made (grid, run time).
pub fn render(devices: &[FittedDevice], sweep_note: &str) -> String {
    let mut s = String::from("# Device fit: lecture-69 model and drain-term model\n\n");
    s.push_str("Written by `jleak fit --report` from the project's own ngspice sweeps; nothing here is typed in.\n\n");
    s.push_str(sweep_note);
    let _ = write!(
        s,
        "\n## Models and windows\n\n\
- **Lecture model** (lecture 69): `Isub = Ioff·10^((Vgs + η(Vds − Vdd) − kγ·Vsb)/S)`, fitted to the **drain current** Id.\n  \
Window: {} ≤ Vgs ≤ {} V, {} V ≤ Vds ≤ Vdd, every Vsb of the sweep.\n\
- **Drain-term model** (issue 9): the same exponent times `(1 − e^(−Vds/VT))`, VT = kT/q, with Vds − Vdd in the \
DIBL term taken through a knee, f(Vds) − f(Vdd) with f(V) = V − Vk·(1 − e^(−V/Vk)) (flat below Vk, slope 1 above; Vk = 0 \
is the linear DIBL of the lecture; Vk is chosen per fit from 0-200 mV in 5 mV steps by least RMS error), fitted to the \
**channel (source-terminal) current**.\n  \
Window: {} ≤ Vgs ≤ {} V, {} V ≤ Vds ≤ Vdd, every Vsb, where the source current is at least 20 × half the gate current \
at Vds = 0 (the gate tunnelling through the source is then under 5 % of it). The points column counts the points kept: \
it varies with the device and temperature through that condition.\n\
- Both are linear least squares on log10 I (nalgebra SVD); ± is one standard deviation from the fit's covariance (delta method).\n\
  Ioff is per fin (nfin = 1, l = 20 nm); Vdd is the corner's supply from the kit Liberty.\n\
- Biases are nmos-equivalent magnitudes (pmos: Vsg, Vsd, Vbs).\n\
- Junction/GIDL (−Ib) and gate currents are kept as tables over (Vgs, Vds) at Vsb = 0 per temperature beside the drain-term model;
  a diffusion's bulk current is read at (Vg − Vb, V − Vb), so GIDL follows the gate.\n\
- Temperature laws for temperatures the fit never saw (used by the stack proof): ln Ioff = a + b/T + c·ln T; S, η, kγ quadratic in T;\n  \
fitted on {:?} C only, {:?} C held out.\n\n",
        LECTURE_WINDOW.vgs_min,
        LECTURE_WINDOW.vgs_max,
        LECTURE_WINDOW.vds_min,
        DRAIN_TERM_WINDOW.vgs_min,
        DRAIN_TERM_WINDOW.vgs_max,
        DRAIN_TERM_WINDOW.vds_min,
        FIT_TEMPS,
        HELD_OUT
    );
    s.push_str("## Lecture model (fitted to Id)\n\n");
    s.push_str(HEADER);
    for d in devices {
        for f in &d.fits {
            row(&mut s, d, f.temp, &f.lecture);
        }
    }
    s.push_str("\n## Drain-term model (fitted to the channel current)\n\n");
    s.push_str(HEADER);
    for d in devices {
        for f in &d.fits {
            row(&mut s, d, f.temp, &f.drain_term);
        }
    }
    s.push_str("\n## Components at Vgs = 0, Vds = Vdd, Vsb = 0 (per fin)\n\n");
    s.push_str("| flavour | type | corner | T (C) | junction/GIDL −Ib (A) | gate Ig (A) | junction share of Id |\n|---|---|---|---|---|---|---|\n");
    for d in devices {
        for f in &d.fits {
            let j = f.components.junction.at(0.0, d.vdd);
            let g = f.components.gate.at(0.0, d.vdd);
            let ioff = f.lecture.params.ioff;
            let _ = writeln!(s, "| {} | {} | {} | {} | {:.3e} | {:.3e} | {:.1} % |", d.flavour, d.mos, d.corner, f.temp, j, g, 100.0 * j / ioff);
        }
    }
    s
}
