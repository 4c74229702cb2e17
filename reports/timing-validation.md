# Timing validation: the written timing Liberty against direct ngspice runs, OpenSTA and Yosys

Issue 7, "Accuracy" (direct transistor-level runs), "Formats" and "Planted faults". Sample:
`tests/cases/timing_sample.lib`, written by `make timing-sample` (`jleak timing`: kit driver
waveform, extracted netlists, the settled set-up and the conditional clock-gate arcs described
below) for DFFHQNx1, DHLx1 and ICGx1, R, SS 150 C (0.63 V). Numbers below are from
`make validate-timing` and `tests/timing_validate.rs`, regenerated in session 5 (16 Dec 2026).

## How the validator works (`jleak validate LIB --corner C --temp T --timing`)

- Library read with the project's reader only. Delay arcs are the timing groups with
  cell_rise/cell_fall (rising_edge, falling_edge, combinational, combinational_rise/_fall, clear,
  preset); constraint arcs
  are not replayed (left for a later step).
- Points OFF the grid: geometric midpoints between consecutive index values of each table's own
  indices (slew √(5·10) = 7.07 … √(160·320) = 226.3 ps; load √(0.72·1.44) = 1.018 …
  √(23.04·46.08) = 32.58 fF), along the diagonal and anti-diagonal of the midpoint grid, the four
  extreme corners first (`--points N` takes the first N, 12 = all distinct ones). The library's
  value there is its bilinear interpolation (`Table::at`, as a timer reads it).
- Own deck `decks/validate_timing.sp`: one instance per point of the kit's extracted netlist;
  the starting state from the library's own function groups (`Behaviour`), the edge direction
  from timing_type or the claimed timing_sense; the related pin's edge has the slew shape the
  library is defined with (the driver waveform its pins name; the written library names none,
  so the kit's `PreDriver20.5` of the same pin, rows interpolated at the point's slew); thresholds,
  derate and units from the library header; 1 ps maximum step; the deck waits four claimed
  output transitions before and after the edge. Delay = input-threshold to output-threshold
  crossing; transition = slew-threshold crossings × derate.
- The direction the output actually moved is measured; the timing_sense the runs show is
  compared with the claimed one; a value whose output moved the other way is NaN (out of
  tolerance), not a simulator failure.
- Bound 5 % on |measured / library − 1|. Exit 0 / 2 (out of tolerance, wrong sense, library
  problem) / 3 (simulator failure), as `jleak validate`.

## Off-grid points (12 per arc and direction, 240 values)

All within 5 %: worst **+1.37 %** (ICGx1 GCLK cell_fall at 226.3 ps, 1.018 fF), no sense wrong
(6 checked), no simulator failure. 63 s wall on a shared 8-core machine. Before the two fixes
below the worst was +4.42 % (ICGx1 GCLK fall_transition, same point).

| cell | arc | table | median abs error | worst error |
|---|---|---|---|---|
| DFFHQNx1 | QN <- CLK rising_edge | cell_rise | 0.34 % | +0.92 % |
| DFFHQNx1 | QN <- CLK rising_edge | rise_transition | 0.18 % | +0.46 % |
| DFFHQNx1 | QN <- CLK rising_edge | cell_fall | 0.57 % | +1.02 % |
| DFFHQNx1 | QN <- CLK rising_edge | fall_transition | 0.33 % | +0.99 % |
| DHLx1 | Q <- CLK rising_edge | cell_rise | 0.31 % | +1.03 % |
| DHLx1 | Q <- CLK rising_edge | rise_transition | 0.10 % | +0.32 % |
| DHLx1 | Q <- CLK rising_edge | cell_fall | 0.46 % | +1.16 % |
| DHLx1 | Q <- CLK rising_edge | fall_transition | 0.17 % | +0.35 % |
| DHLx1 | Q <- D combinational | cell_rise | 0.25 % | +1.19 % |
| DHLx1 | Q <- D combinational | rise_transition | 0.10 % | +0.57 % |
| DHLx1 | Q <- D combinational | cell_fall | 0.38 % | +1.18 % |
| DHLx1 | Q <- D combinational | fall_transition | 0.23 % | +1.10 % |
| ICGx1 | GCLK <- CLK combinational_fall when (ENA) + (!ENA * SE) | cell_fall | 0.39 % | +1.36 % |
| ICGx1 | GCLK <- CLK combinational_fall when (ENA) + (!ENA * SE) | fall_transition | 0.08 % | +0.64 % |
| ICGx1 | GCLK <- CLK combinational_fall when (!ENA * !SE) | cell_fall | 0.39 % | +1.36 % |
| ICGx1 | GCLK <- CLK combinational_fall when (!ENA * !SE) | fall_transition | 0.04 % | +0.92 % |
| ICGx1 | GCLK <- CLK combinational | cell_rise | 0.31 % | +1.31 % |
| ICGx1 | GCLK <- CLK combinational | rise_transition | 0.02 % | −0.27 % |
| ICGx1 | GCLK <- CLK combinational | cell_fall | 0.39 % | +1.37 % |
| ICGx1 | GCLK <- CLK combinational | fall_transition | 0.09 % | +0.88 % |

## At the grid points themselves (`--on-grid --points 4`: (5, 0.72), (320, 46.08), (5, 46.08), (320, 0.72))

All 80 values within 0.38 % (worst DHLx1 Q <- CLK fall_transition at (5, 0.72)): the validator
reproduces the characterised values.

| cell | arc | table | median abs error | worst error |
|---|---|---|---|---|
| DFFHQNx1 | QN <- CLK rising_edge | cell_rise | 0.01 % | +0.02 % |
| DFFHQNx1 | QN <- CLK rising_edge | rise_transition | 0.01 % | +0.15 % |
| DFFHQNx1 | QN <- CLK rising_edge | cell_fall | 0.01 % | +0.02 % |
| DFFHQNx1 | QN <- CLK rising_edge | fall_transition | 0.04 % | +0.10 % |
| DHLx1 | Q <- CLK rising_edge | cell_rise | 0.02 % | +0.07 % |
| DHLx1 | Q <- CLK rising_edge | rise_transition | 0.08 % | +0.22 % |
| DHLx1 | Q <- CLK rising_edge | cell_fall | 0.01 % | +0.05 % |
| DHLx1 | Q <- CLK rising_edge | fall_transition | 0.16 % | +0.38 % |
| DHLx1 | Q <- D combinational | cell_rise | 0.00 % | +0.06 % |
| DHLx1 | Q <- D combinational | rise_transition | 0.07 % | +0.24 % |
| DHLx1 | Q <- D combinational | cell_fall | 0.01 % | +0.02 % |
| DHLx1 | Q <- D combinational | fall_transition | 0.10 % | +0.27 % |
| ICGx1 | GCLK <- CLK combinational_fall when (ENA) + (!ENA * SE) | cell_fall | 0.06 % | −0.07 % |
| ICGx1 | GCLK <- CLK combinational_fall when (ENA) + (!ENA * SE) | fall_transition | 0.03 % | +0.35 % |
| ICGx1 | GCLK <- CLK combinational_fall when (!ENA * !SE) | cell_fall | 0.02 % | +0.06 % |
| ICGx1 | GCLK <- CLK combinational_fall when (!ENA * !SE) | fall_transition | 0.06 % | +0.23 % |
| ICGx1 | GCLK <- CLK combinational | cell_rise | 0.02 % | +0.12 % |
| ICGx1 | GCLK <- CLK combinational | rise_transition | 0.05 % | +0.12 % |
| ICGx1 | GCLK <- CLK combinational | cell_fall | 0.04 % | +0.06 % |
| ICGx1 | GCLK <- CLK combinational | fall_transition | 0.19 % | +0.31 % |

### The grid-point defect found earlier, and its two fixes

The first sample had three values beyond 5 % at grid points, all falling outputs:

| cell | table | point (ps, fF) | library then | measured | error then | library now | error now |
|---|---|---|---|---|---|---|---|
| ICGx1 | cell_fall | 5, 46.08 | 243.92 | 262.35 | +7.56 % | 262.36 | within 0.06 % |
| DHLx1 Q <- D | cell_fall | 5, 46.08 | 273.44 | 289.42 | +5.84 % | 289.43 | within 0.02 % |
| ICGx1 | fall_transition | 320, 0.72 | 20.89 | 22.03 | +5.45 % | 22.00 (default arc; 20.89 with ENA, 22.00 with !ENA*!SE) | within 0.31 % |

1. **Set-up too short.** The characteriser's deck gave the last set-up step 1000 ps; at 46 fF
   the output's preceding rise (about 700 ps at TT, slower at SS 150 C) was then still a few % of
   the supply short of the rail, so the measured fall started lower and ended early. The last
   step is now held 3000 ps, and the deck is accepted only if every output lies within 0.5 % of
   its rail at the measured edge's start; otherwise it is run again with 9000 ps, then
   27000 ps, and is an error naming cell, arc, corner and deck after that
   (`src/timing/delay.rs`, `HOLDS`, `START_RAIL`). In the sample no deck needed the second
   hold. The 14 largest changes in the sample were the max-load fall delays of ICGx1 and DHLx1
   (+2.3 to +7.3 %); every other value moved by under 0.6 %.
2. **The clock gate's fall arcs by state.** The kit splits ICGx1's GCLK fall into
   `combinational_fall` arcs with `when : "(ENA) + (!ENA * SE)"` and `"(!ENA * !SE)"`; the
   characteriser measured only the default `combinational` arc, in the state ENA=1, while the
   validator replays the default in the first sensitising state of the function, ENA=0. The
   fall transition really differs between those states (the kit's own tables: 13.9 ps with ENA,
   15.0 ps with !ENA*!SE at (320, 0.72); ours at SS 150 C: 20.89 and 22.00 ps). Now the `combinational_rise/_fall` arcs are measured
   each in a state its `when` allows, and a default arc's table is the point-wise worst of its
   own measurement and its conditional siblings' tables of the same kind (also DFFASRHQNx1's
   clear/preset defaults; `worst_default` in `src/timing/characterise.rs`). In the kit's
   library the default equals its (!ENA * !SE) arc: the worst of the two in every cell_fall
   point and in 31 of 49 fall_transition points (in the other 18 up to 1.1 % below the worst).

## A hot-corner library with constraint arcs, and its constraint tables off the grid

`tests/cases/timing_hot_sample.lib` (also `liberty/jleak_SEQ_RVT_SS_150C_timing.lib`):
`make hot-sample` (`jleak timing --cell DFFHQNx1,DHLx1 --flavour R --corner SS --temp 150
--netlist extracted --constraints --search bisection`), regenerated for issue 18: every delay,
transition, setup, hold and min_pulse_width table of the two cells at every point of the kit's
templates, measured at SS 150 C (0.63 V), a corner the kit ships nothing for; the constraints by
the bisection, the reference the bracketing search is checked against
(`tests/timing_constraint_bracketed.rs`). 557 ngspice processes, 31 min of wall time with four
worker threads beside another four-thread job. OpenSTA reads it with no warning. What changed
from the session-5 sample: reports/sample-changes-issue18.md.

**Delay arcs off the grid** (`--timing --points 12`): 144 values, worst **+1.19 %** (DHLx1
Q <- D cell_rise at 226.3 ps, 1.018 fF), no sense wrong, no simulator failure (the same values
as the delay-only sample above: the decks are the same).

**Constraint tables off the grid** (`jleak validate LIB --corner SS --temp 150 --constraints
--points 2`, src/timing/constraint/offgrid.rs): each constraint table measured directly (arcs
without `when` that are the worst of their `when` arcs are checked through those) is searched
again (the characteriser's own bracketing search) at the geometric midpoints of its first and
last index intervals (constrained and related transition 7.07 ps and 226.3 ps), and compared with
the library's bilinear interpolation there; error scaled as in the kit comparison, by
max(|value|, the library's own clock-to-output delay). This re-runs the characteriser's own
trials, so it checks what the tables carry between their points, not the pass/fail criterion
(the kit comparison does that). On the regenerated sample (issue 18):

| cell | table | worst error |
|---|---|---|
| DFFHQNx1 | setup_rising rise / fall | -0.50 % / -0.41 % |
| DFFHQNx1 | hold_rising rise / fall | +0.28 % / **+0.91 %** (226.3 ps: 64.45 ps measured, 63.32 ps in the table) |
| DFFHQNx1 | min_pulse_width (when D, !D; rise, fall) | -0.46 % |
| DHLx1 | setup_falling rise / fall | -0.79 % / -0.76 % |
| DHLx1 | hold_falling rise / fall | +0.56 % / +0.06 % |
| DHLx1 | min_pulse_width (when D, !D) | -0.41 % |

28 values, worst +0.91 %, none beyond 5 %; 343 ngspice processes, 39 s on three threads (the
session-5 sample by the bisection: worst -1.42 %, 146 processes, 148 s). The same check on the
library of all seven cells written for issue 18's cost measurement (R SS 150 C, bracketing
search, not committed): 182 values, worst -1.81 % (ICGx1), none beyond 5 %; per cell, worst
DFFHQNx1 +1.01 %, DFFLQNx1 +1.17 %, SDFHx2 +0.78 %, DFFASRHQNx1 +0.93 %, DHLx1 -0.88 %,
DLLx2 -1.17 %, ICGx1 -1.81 %; 2 300 ngspice processes, 106 s on 8 threads. At 226.3 ps both the
measured and the written min_pulse_width sit on the pulse-shape floor (width = transition), so
those four points test the floor rule only. `tests/timing_constraint_offgrid.rs` runs DHLx1's
six tables at the first midpoint in CI, and plants a fault: DHLx1's setup_falling
fall_constraint doubled is caught on that table and nowhere else (its rise_constraint, about
-1 ps, doubled stays within 5 % of the clock delay and would not be).

## Whole path (`sta/path_design.v`, `jleak validate LIB --path`)

DFFHQNx1 → DHLx1 (transparent, time borrowed) → DFFHQNx1, the capture clock through ICGx1.
OpenSTA: Liberty + `sta/path_design.spef`, input transition 20 ps, 2 fF on q, 1 ns clock,
propagated; ngspice: the four cells' extracted netlists instanced as in the Verilog, the SPEF's
capacitances on the nets, the same input slew (driver waveform) and load
(`decks/validate_path.sp`). Arrival from the clk port's 50 % crossing:

| pin | edge | OpenSTA | ngspice | error |
|---|---|---|---|---|
| ff1/QN | fall | 88.13 ps | 87.34 ps | +0.90 % |
| ff1/QN | rise | 85.38 ps | 84.24 ps | +1.35 % |
| ff2/D (flop + latch) | fall | 140.49 ps | 136.92 ps | +2.61 % |
| ff2/D (flop + latch) | rise | 131.53 ps | 127.86 ps | +2.87 % |
| ff2/CLK (through the ICG) | rise | 31.54 ps | 30.60 ps | +3.06 % |
| ff2/QN (capture clock + flop) | rise | 132.20 ps | 131.18 ps | +0.78 % |
| ff2/QN (capture clock + flop) | fall | 135.86 ps | 135.17 ps | +0.51 % |

Worst **+3.06 %** against the 10 % bound. The SPEF first had each net's capacitance at the
driver pin and no resistor to the load pins: OpenSTA then left the load pins' capacitance off
the nets (report_checks showed Cap 0.600 on lat/Q instead of 1.12 fF) and every arrival came out
6-9 % early. With 5 Ω from the driver to each load pin (RC under 0.01 ps, left out of the ngspice
deck) the loads are counted.

## Formats

- OpenSTA (`sta/path.tcl`): Liberty, SPEF, `write_sdf`, `read_sdf` of that SDF: no Warning and
  no Error; after read-back every arrival is the same (within 1e-3; 4 digits written). A
  report_checks must run after read_sdf before arrivals are read: read before it, the arrival at
  ff2/D missed the latch's borrowed path (39.7 instead of 76.4 ps on the kit's library).
- With the kit's own TT library the same script draws `Warning 191 ... IOPATH CLK -> GCLK not
  found` on read-back: the kit's ICGx1 has `sdf_cond : "(ENA) | (~ENA & SE)"`, which write_sdf
  copies and read_sdf then does not match. The written library has no sdf_cond and reads back
  clean.
- Yosys (`yosys/map_timing.ys` on `yosys/pipeline.v`): dfflibmap onto DFFHQNx1/DHLx1 of the
  written library, then `abc -D 200 -constr yosys/constr.sdc -liberty <written> -liberty
  <kit INVBUF> -liberty <kit SIMPLE> -script +strash;dch;map,-D,200;print_stats`: 29 cells,
  abc's mapped delay 132.8 ps from the Liberty timing, no unmapped cells. OpenSTA then times
  the mapped netlist with the written library (`sta/mapped.tcl`): no warning from it (the kit's
  SIMPLE library's Warning 1212 is suppressed while reading the kit files, as ORFS does). The
  default abc script and abc's `stime` crash (status B) on the ASAP7 libraries; `-constr` with
  the default script as well.

## Planted faults (tests/timing_validate.rs; each a value out of tolerance on that arc only)

| fault | where (chosen by code) | caught |
|---|---|---|
| cell_rise and cell_fall swapped | DHLx1 Q <- D (rise and fall differ by 19-21 % at 3 of the 4 points) | cell_rise and cell_fall of that arc at those points (−15.8 … +20.9 %), nothing else |
| a unit off by 1000 (cell_rise values × 1000) | DFFHQNx1 QN <- CLK | cell_rise at all 4 points, measured / library = 0.00100 |
| wrong timing_sense (positive → negative_unate) | DHLx1 Q <- D | every value of that arc NaN ("the output rose instead"), and WRONG TIMING_SENSE: library negative_unate, measured positive_unate |
| one transistor's L doubled in the replayed extracted netlist | DFFHQNx1 M11 (nmos, 3 fins, the largest pull-down on QN's net) | cell_fall +8.7 … +24.5 % and fall_transition +21.5 … +34.4 % of QN <- CLK; rise tables unchanged |

None of the four gives a simulator failure or a library problem.

## The validator against the kit's shipped library (reference, not a bound)

The kit's TT 25 C library (Liberate), the 7 product cells, 34 arc directions at the 4 extreme
off-grid points (280 values), with the kit's own driver waveform: every timing_sense as claimed
(26), no simulator failure, but the kit is systematically faster than the validator's runs on the
kit's extracted netlists: median |error| per table 4.8-7.8 % for delays (105 of 280 values beyond
5 %, worst +17 % on ICGx1 cell_rise at 226 ps / 1.0 fF) and 2-4.6 % for transitions (except
DFFASRHQNx1's SETN/RESETN arcs, up to −25 %). The same run with a linear-ramp input gave 70
values beyond 5 %, so the shape explains little of it; the characteriser on the same netlists
reports the same kind of offset against the kit (timing-delay's commit 6aea165: DFFHQNx1 R TT
25 C extracted, median |error| 4.0 %). This is why the bound is applied to
the written library, not to the kit's.

## Tests and time

`tests/timing_validate.rs`, 7 tests: cold cache (every timing deck new) **172 s wall, 4 min 16 s
CPU** on a shared 8-core machine with `RAYON_NUM_THREADS=2`; warm 3.3 s. The sample is committed,
so the test never characterises (that takes 6-9 min).
